model: the Verilog-A strip held awake, a 50 MHz burst at the strip input in one slot at each amplitude

* Slot timing of the rectifier sweep, from enable at 0: pre to 10 ns, rel from 20 to 95 ns, the
* burst from 20 to 100 ns, the held value read at 140 ns.
.param amp=0 phase=@phase@

.control
pre_osdi @osdi@
.endc

.include @header@
.include @card@

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Rven en_src en 200
Vpre pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0)
Rvpre pre_src pre 200
Vrel rel_src 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0 20.5n 0 20.6n {vdd} 95.5n {vdd} 95.6n 0)
Rvrel rel_src rel 200
Iref vdd iref 10u

* MIXER SOURCE
Vburst burst 0 pwl(0 0 20.5n 0 20.6n 1 100.5n 1 100.6n 0)
Bsp sp 0 v = {vdd/2} + 0.5*{amp}*v(burst)*sin(2*pi*50e6*(time - 20.5n) + {phase}*pi/180)
Bsn sn 0 v = {vdd/2} - 0.5*{amp}*v(burst)*sin(2*pi*50e6*(time - 20.5n) + {phase}*pi/180)
Rsp sp inp 500
Rsn sn inn 500

* MODEL UNDER TEST
Ndut inp inn iref en pre rel det det_ref vdd 0 ifchain_fit
Cdet det 0 0.3p
Rdet det 0 250meg
Cdet_ref det_ref 0 0.3p
Rdet_ref det_ref 0 250meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det) v(det_ref) v(ndut#out5)
foreach level @amplitudes@
  alterparam amp=$level
  reset
  tran 50p 140n 0 200p
  let vrect = v(ndut#out5)
  let vdet = v(det) - v(det_ref)
  wrdata model_rise_{$level}.dat vrect vdet
end
.endc
.end
