ifchain current: average supply current over a slot, sequencer as kit-cell transistors on the same supply

* The kit flops need many time steps at each clock edge, and an average current needs no tighter
* tolerance than the default, so this bench relaxes reltol to 1e-3.
.option reltol=1e-3

* The average is taken over the first slot, from its enable edge at 65.2 ns, and the run ends
* there, at half the CPU of two slots. In one run of two slots at tt the first read 206.7 uA and
* the second 203.5 uA: the first wake drew 2.01 mA on average over its first 20 ns against 1.90 mA,
* and the sleeps drew the same. So the first slot is the higher of the two.

.include $ROOT/benches/sequencer_sources.inc

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50

* SEQUENCER
.include $ROOT/build/syn/sequencer.spice
Xseq clk rst_n run en pre rel vdd 0 sequencer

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
tran 100p 1.08u 0 500p
let idd = -vdd#branch
wrdata tran.dat idd
meas tran en_rise2 when v(en)=0.6 rise=2
.endc
.end
