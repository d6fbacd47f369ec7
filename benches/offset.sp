ifchain offset: differential voltage at the rectifier input in slot 3, with mismatch

.param tone_amp=0 tone_phase=0

* The figure is a settled level in slot 3, which needs no tighter tolerance than the default, so
* this bench relaxes reltol to 1e-3. Three samples at tt moved by 21 to 55 uV against 1e-4, and
* the first took 773 steps against 1,415.
.option reltol=1e-3

.include $ROOT/benches/slot_sources.inc

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out5p) v(xdut.out5n)
* Most of the run is sleep with no tone, so the step may grow to 10 ns there. The slot edges are
* breakpoints of their sources. Against a 2 ns limit the nominal figure moved by 7 uV at tt.
tran 50p 2.2u 0 10n
let vdiff = v(xdut.out5p) - v(xdut.out5n)
wrdata tran.dat vdiff
.endc
.end
