ifmeas reader case, 40 dB amplifier into a 1 kohm 1 pF pole
* Run with ngspice -b ac_rc.cir in this folder to rewrite ac_rc.dat and ac_complex.dat.
V1 in 0 dc 0 ac 1
E1 amp 0 in 0 100
R1 amp out 1k
C1 out 0 1p

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10meg 200meg
let gain_db = vdb(out)
wrdata ac_rc.dat gain_db vdb(out) vm(out)
* complex data without vm() or vdb(), which the reader must refuse
wrdata ac_complex.dat v(out)
.endc
.end
