ifchain current: average supply current over a slot, sequencer as kit-cell transistors on the same supply

* The kit flops need many time steps at each clock edge, and an average current needs no tighter
* tolerance than the default, so this bench relaxes reltol to 1e-3.
.option reltol=1e-3

.include $ROOT/benches/sequencer_sources.inc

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
tran 100p 2.1u 0 500p
let idd = -vdd#branch
wrdata tran.dat idd
meas tran en_rise2 when v(en)=0.6 rise=2
.endc
.end
