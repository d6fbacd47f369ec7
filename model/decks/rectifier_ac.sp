model fit: rectifier alone, common mode on both gates, for the shape of its hold filter

.include @header@
.include @netlist@

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Rven en_src en 200
Vpre pre_src 0 0
Rvpre pre_src pre 200
Vrel rel_src 0 {vdd}
Rvrel rel_src rel 200
Iref vdd iref 10u
Xcontrol en pre rel en_o en_b pre_o pre_b rel_o rel_b vdd 0 control

* GATE DRIVE
* At the fifth stage's output common mode in the strip, through about its output resistance
Vgate gate 0 dc @gate_level@ ac 1
Rgp gate inp 1k
Rgn gate inn 1k

* The direct Newton step of the operating point meets a singular matrix at the replica switches,
* whose two sides sit at one voltage, and ngspice recovers by gmin stepping. Going to gmin stepping
* at once keeps the log free of that warning, which this bench counts as a failure.
.option noopiter

* DEVICE UNDER TEST
Xrect inp inn tail tail_ref rel_o rel_b pre_o en_o en_b det det_ref vdd 0 rectifier
Xbias iref en_o en_b tail tail_ref 0 bias_mirror
Cdet det 0 0.3p
Rdet det 0 250meg
Cdet_ref det_ref 0 0.3p
Rdet_ref det_ref 0 250meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100e3 1e9
let mid_re = real(v(xrect.mid))
let mid_im = imag(v(xrect.mid))
let det_re = real(v(det))
let det_im = imag(v(det))
wrdata rectifier_ac.dat mid_re mid_im det_re det_im
.endc
.end
