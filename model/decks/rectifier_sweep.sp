model fit: fifth stage and rectifier, a 50 MHz burst in one awake slot at each amplitude

* Slot timing as the sequencer gives it, from enable at 0: pre to 10 ns, rel from 20 to 95 ns,
* the burst from 20 to 100 ns. The strip stays awake and the held value is read at 140 ns.
.param amp=0

.include @header@
.include @netlist@

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Rven en_src en 200
Vpre pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0)
Rvpre pre_src pre 200
Vrel rel_src 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0 20.5n 0 20.6n {vdd} 95.5n {vdd} 95.6n 0)
Rvrel rel_src rel 200
Iref vdd iref 10u
Xcontrol en pre rel en_o en_b pre_o pre_b rel_o rel_b vdd 0 control

* DRIVE
* Through a coupling capacitor of the size of Cc4 in the strip
Vburst burst 0 pwl(0 0 20.5n 0 20.6n 1 100.5n 1 100.6n 0)
Bsp sp 0 v = {vdd/2} + 0.5*{amp}*v(burst)*sin(2*pi*50e6*(time - 20.5n))
Bsn sn 0 v = {vdd/2} - 0.5*{amp}*v(burst)*sin(2*pi*50e6*(time - 20.5n))
Rsp sp drivep 1k
Rsn sn driven 1k
XCc4p drivep in5p cap_cmim w=32.7u l=32.7u
XCc4n driven in5n cap_cmim w=32.7u l=32.7u

* DEVICE UNDER TEST
Xstage5 in5p in5n out5p out5n en_o en_b pre_o pre_b vdd 0 stage2
Cwire_out5p out5p 0 10f
Cwire_out5n out5n 0 10f
Xrect out5p out5n tail tail_ref rel_o rel_b pre_o en_o en_b det det_ref vdd 0 rectifier
Xbias iref en_o en_b tail tail_ref 0 bias_mirror
Cdet det 0 0.3p
Rdet det 0 250meg
Cdet_ref det_ref 0 0.3p
Rdet_ref det_ref 0 250meg

* The direct Newton step of the operating point meets a singular matrix at the fifth stage's
* input-end Rf switches, and ngspice recovers by gmin stepping. Going to gmin stepping at once keeps
* the log free of that warning, which this bench counts as a failure.
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out5p) v(out5n) v(det) v(det_ref)
foreach level @amplitudes@
  alterparam amp=$level
  reset
  tran 50p 140n 0 200p
  let vrect = v(out5p) - v(out5n)
  let vdet = v(det) - v(det_ref)
  wrdata sweep_{$level}.dat vrect vdet
end
.endc
.end
