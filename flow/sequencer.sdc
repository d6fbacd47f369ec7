# CLOCKS
create_clock -name clk -period 10 [get_ports clk]

# The upper digit counts on the fall of low[3]. Synthesis puts an inverter between low[3] and the
# digit's clock pins, and digit_clk is created on that inverter's output (on each clone of it),
# because a clock on the register's own output stops the tree builder. Buffers that the flow
# adds on either side of the inverter are walked through.
proc driver_of {pin} {
  set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
  if {[llength $driver] != 1} { error "no single driver for [get_full_name $pin]" }
  return $driver
}

proc through_buffers {pin} {
  set driver [driver_of $pin]
  while {[string match sg13g2_buf_* [get_property [get_cells -of_objects $driver] ref_name]]} {
    set driver [driver_of [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]]
  }
  return $driver
}

proc digit_clock_sources {} {
  set sources {}
  foreach clock_pin [get_pins {high[*]*/CLK}] {
    set inverter_output [through_buffers $clock_pin]
    set inverter [get_cells -of_objects $inverter_output]
    if {![string match sg13g2_inv_* [get_property $inverter ref_name]]} {
      error "[get_full_name $inverter] drives the upper digit's clock and is no inverter"
    }
    set divider [through_buffers [get_pins -of_objects $inverter -filter "direction == input"]]
    if {![string match {low\[3\]*/Q} [get_full_name $divider]]} {
      error "the upper digit's clock comes from [get_full_name $divider], not from low\[3\]"
    }
    dict set sources [get_full_name $inverter_output] $inverter_output
  }
  if {[dict size $sources] == 0} { error "no clock pin of the upper digit found" }
  return [dict values $sources]
}

create_generated_clock -name digit_clk -source [get_ports clk] -master_clock clk -divide_by 10 \
  [digit_clock_sources]

# The clock gate's GATE hold (its Liberty hold_rising check) and the gated registers' hold are
# both against counter bits launched on the ungated clock. No exception covers them, and the fast
# corner binds them.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# INPUTS
# run comes from a register of the host on clk, behind a tree like this one. rst_n is
# asynchronous and reaches only the reset synchroniser, so its release keeps a bound and no hold.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 3.0 [get_ports run]
set_input_delay -clock clk -min 0.3 [get_ports run]
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# en drives an inv_2 and an inv_4 of the strip's control block and rel two inv_1, with some wire.
# pre drives two inv_16, about 90 fF with its wire, through the sequencer's own 16x buffer.
set_load 0.03 [get_ports {en rel}]
set_load 0.09 [get_ports pre]
set_output_delay -clock clk -max 2.0 [get_ports {en pre rel}]
set_output_delay -clock clk -min 0.0 [get_ports {en pre rel}]
