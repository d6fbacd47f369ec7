ifchain reset: sequencer as kit-cell transistors, reset 97 ns into a slot, and the edge of pre

* The reset falls between the fall of rel at 95 ns and the end of the slot, where both inputs of
* the gate that forms rel are cleared together. The first slot starts on the clock edge at 65 ns.
.param reset_at=162.2n

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

* CLOCK, RESET AND RUN
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd} {reset_at} {vdd} {reset_at + 0.1n} 0)
Rrst rst_src rst_n 200
Vrun run_src 0 pwl(0 0 61n 0 61.1n {vdd})
Rrun run_src run 200

* SEQUENCER AND ITS LOAD
.include $ROOT/build/syn/sequencer.spice
Xseq clk rst_n run en pre rel vdd 0 sequencer
Xcontrol en pre rel en_o en_b pre_o pre_b rel_o rel_b vdd 0 control

.control
set num_threads=1
save v(rel) v(en) v(rst_n) v(pre)
* The step may grow to 200 ps. The default limit of 50 ps took 175 s at tt, 200 ps took 120 s,
* and rel's peak moved from 2.41 to 2.48 mV.
tran 50p 190n 0 200p
meas tran rel_slot max v(rel) from=100n to=155n
meas tran rel_peak max v(rel) from=162.2n to=190n
meas tran en_after avg v(en) from=175n to=190n
let rel_slot_v = rel_slot
let rel_runt_mv = rel_peak*1000
let en_after_v = en_after
echo "rel_slot_v = $&rel_slot_v"
echo "rel_runt_mv = $&rel_runt_mv"
echo "en_after_v = $&en_after_v"

* PRE EDGE
* pre falls 10 ns into the first slot, at 75 ns, from the sequencer's own output buffer into the
* control block's input: its 10 to 90 % fall there
meas tran pre_high max v(pre) from=66n to=74n
let pre_90 = 0.9*pre_high
let pre_10 = 0.1*pre_high
meas tran pre_t90 when v(pre)=$&pre_90 fall=1 td=70n
meas tran pre_t10 when v(pre)=$&pre_10 fall=1 td=70n
let pre_fall_ps = 1e12*(pre_t10 - pre_t90)
echo "pre_fall_ps = $&pre_fall_ps"
.endc
.end
