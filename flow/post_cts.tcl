# digit_clk back on the cloned inverters, then the repair that the CTS step skipped
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
