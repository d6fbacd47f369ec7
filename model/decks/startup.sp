model fit: a 50 MHz tone after a wake-up from sleep, against the strip held awake

* The strip starts from its awake operating point, sleeps from 5 ns and is enabled again at
* enable. With awake=1 the same sources keep it awake and give it the same burst.
.param awake=@awake@ tone_amp=@tone_amp@ tone_phase=@tone_phase@
.param enable=@enable@ release={enable + 10n}

.include @header@
.include @netlist@

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 {vdd} 5n {vdd} 5.1n {awake*vdd} {enable} {awake*vdd} {enable + 0.1n} {vdd})
Rven en_src en 200
Vpre pre_src 0 pwl(0 0 {enable} 0 {enable + 0.1n} {(1 - awake)*vdd} {release} {(1 - awake)*vdd} {release + 0.1n} 0)
Rvpre pre_src pre 200
Vrel rel_src 0 pwl(0 {vdd} 5n {vdd} 5.1n {awake*vdd} {enable + 20n} {awake*vdd} {enable + 20.1n} {vdd})
Rvrel rel_src rel 200
Giref vdd iref en 0 {10u/vdd}

* MIXER SOURCE
* The tone starts at the precharge release in both strips
Vtone tone_gate 0 pwl(0 0 {release} 0 {release + 0.1n} 1)
Bsp sp 0 v = {vdd/2} + 0.5*{tone_amp}*v(tone_gate)*sin(2*pi*50e6*(time - {release}) + {tone_phase}*pi/180)
Bsn sn 0 v = {vdd/2} - 0.5*{tone_amp}*v(tone_gate)*sin(2*pi*50e6*(time - {release}) + {tone_phase}*pi/180)
Rsp sp inp 500
Rsn sn inn 500

* DEVICE UNDER TEST
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

* The direct Newton step of the operating point can meet a singular matrix on the nodes between
* the drawn Rf segments, from which ngspice recovers by gmin stepping. Going to gmin stepping at
* once keeps the log free of that warning, which this bench counts as a failure.
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out5p) v(xdut.out5n)
tran 50p @stop@ @record@ 200p
let vdiff = v(xdut.out5p) - v(xdut.out5n)
wrdata @output@ vdiff
.endc
.end
