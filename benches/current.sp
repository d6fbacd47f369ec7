ifchain current: average supply current over a slot, sequencer as kit-cell transistors on the same supply

* The kit flops need many time steps at each clock edge, and an average current needs no tighter
* tolerance than the default, so this bench relaxes reltol to 1e-3.
.option reltol=1e-3

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

* CLOCK, RESET AND RUN
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
Rrst rst_src rst_n 200
Vrun run_src 0 pwl(0 0 61n 0 61.1n {vdd})
Rrun run_src run 200

* SEQUENCER
.include $ROOT/build/syn/sequencer.spice
Xseq clk rst_n run en pre rel vdd 0 sequencer

* REFERENCE CURRENT, GATED WITH EN
Giref vdd iref en 0 {10u/vdd}

* MIXER SOURCE
Vcm cm 0 {vdd/2}
Rsp cm inp 500
Rsn cm inn 500

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch v(en)
tran 100p 2.1u 0 500p
let idd = -vdd#branch
wrdata tran.dat idd
meas tran en_rise2 when v(en)=0.6 rise=2
.endc
.end
