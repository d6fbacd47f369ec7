ifchain startup: tones at 26, 50 and 74 MHz from the precharge release, against the strip held awake

.param tone_amp=0.2m tone_phase=0

.include $ROOT/benches/slot_sources.inc
.csparam release={release}
.csparam tone_lead={tone_lead}

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out5p) v(xdut.out5n)
echo "release = $&release" > timing.txt
echo "lead = $&tone_lead" >> timing.txt

* AWAKE STRIP
* Held awake from its operating point, with no common-mode step, and given the same bursts.
alterparam awake=1
foreach mhz 26 50 74
  alterparam tone_mhz=$mhz
  alterparam tone_phase=0
  reset
  tran 50p 100n 0 200p
  let vdiff = v(xdut.out5p) - v(xdut.out5n)
  let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
  wrdata awake_{$mhz}_sine.dat vdiff vcm
  alterparam tone_phase=90
  reset
  tran 50p 100n 0 200p
  let vdiff = v(xdut.out5p) - v(xdut.out5n)
  let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
  wrdata awake_{$mhz}_cosine.dat vdiff vcm
end

* WOKEN STRIP
* Three slots from power-up, each tone in sine and cosine phase.
alterparam awake=0
foreach mhz 26 50 74
  alterparam tone_mhz=$mhz
  alterparam tone_phase=0
  reset
  tran 50p 2.2u 0 200p
  let vdiff = v(xdut.out5p) - v(xdut.out5n)
  let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
  wrdata woken_{$mhz}_sine.dat vdiff vcm
  alterparam tone_phase=90
  reset
  tran 50p 2.2u 0 200p
  let vdiff = v(xdut.out5p) - v(xdut.out5n)
  let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
  wrdata woken_{$mhz}_cosine.dat vdiff vcm
end

* WITHOUT THE TONE
alterparam tone_amp=0
reset
save v(xdut.out5p) v(xdut.out5n) v(xdut.in1p) v(xdut.in1n)
tran 50p 2.2u 0 200p
let vdiff = v(xdut.out5p) - v(xdut.out5n)
let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
wrdata woken_none.dat vdiff vcm

* STAGE1 INPUT IN SLEEP
* Droop of the stage1 input common mode over the sleep before slot 3, and what is left of it
* when the precharge is released
let input_cm = (v(xdut.in1p) + v(xdut.in1n))/2
let sleep_start = 1.21u
let sleep_end = 2.1u - 1n
let release_time = 2.1u + release
meas tran input_sleep_start find input_cm at=$&sleep_start
meas tran input_sleep_end find input_cm at=$&sleep_end
meas tran input_release find input_cm at=$&release_time
let stage1_droop_mv = 1000*(input_sleep_start - input_sleep_end)
echo "stage1_droop_mv = $&stage1_droop_mv"
set input_release = "$&input_release"
alterparam awake=1
reset
tran 50p 100n 0 200p
let vdiff = v(xdut.out5p) - v(xdut.out5n)
let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
wrdata awake_none.dat vdiff vcm
let input_cm = (v(xdut.in1p) + v(xdut.in1n))/2
meas tran input_awake find input_cm at=50n
let stage1_residual_mv = 1000*($input_release - input_awake)
echo "stage1_residual_mv = $&stage1_residual_mv"
.endc
.end
