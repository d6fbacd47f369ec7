ifchain startup: three slots from power-up, 50 MHz tone in sine and cosine phase and without it

.param tone_amp=0.2m tone_phase=0

.include $ROOT/benches/slot_sources.inc

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SETTLED VALUES
op
let cm_settled = (v(xdut.out5p) + v(xdut.out5n))/2
ac lin 1 50e6 50e6
let amplitude_settled = mag(v(xdut.out5p) - v(xdut.out5n))
echo "amplitude = $&amplitude_settled" > settled.txt
echo "cm = $&op1.cm_settled" >> settled.txt

* TRANSIENTS
save v(xdut.out5p) v(xdut.out5n)
tran 50p 2.2u 0 200p
let vdiff = v(xdut.out5p) - v(xdut.out5n)
let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
wrdata tran_sine.dat vdiff vcm
alterparam tone_phase=90
reset
tran 50p 2.2u 0 200p
let vdiff = v(xdut.out5p) - v(xdut.out5n)
let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
wrdata tran_cosine.dat vdiff vcm
alterparam tone_amp=0
reset
tran 50p 2.2u 0 200p
let vdiff = v(xdut.out5p) - v(xdut.out5n)
let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
wrdata tran_none.dat vdiff vcm
.endc
.end
