# The stock CTS step clones each clock inverter beside its registers and deletes the original,
# which leaves digit_clk on a lost pin and crashes the tree builder. The digit's inverter, which
# synthesis shares with counter logic, is cloned here under a stand-in clock on low[3] instead,
# and digit_clk is created again once the tree is built (post_cts.tcl).
delete_generated_clock [get_clocks digit_clk]
create_clock -name digit_stand_in -period 100 [get_pins {low[3]*/Q}]
repair_clock_inverters
delete_clock [get_clocks digit_stand_in]
