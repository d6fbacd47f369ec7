ifchain startup: tones at 26, 50 and 74 MHz from the precharge release, against the strip held awake

.param tone_amp=0.2m tone_phase=0

.include $ROOT/benches/slot_sources.inc
.csparam release={release}
.csparam tone_lead={tone_lead}

* TIME STEP
* The woken runs may take 5 ns steps, which only the sleeps use. Over the wake of slot 3, whose
* envelope gives the start-up, this 250 MHz sine on a capacitor of its own, with no connection to
* the strip, makes the truncation-error control take steps of 100 to 330 ps, close to the 200 ps
* limit of the awake runs. Slot 1 gives only the cold start, and its 100 MHz sine allows about
* twice those steps.
Vpace_slot1 pace_slot1 0 pulse(0 1 0.1u 100p 100p 100n 10u)
Vpace_slot3 pace_slot3 0 pulse(0 1 2.1u 100p 100p 100n 10u)
Bpace pace 0 v = v(pace_slot1)*sin(2*pi*100e6*time) + v(pace_slot3)*sin(2*pi*250e6*time)
Cpace pace 0 1n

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

* AWAKE STRIP WITHOUT THE TONE
* Also the reference for each stage input's common mode
alterparam tone_amp=0
reset
save v(xdut.out5p) v(xdut.out5n) v(xdut.in1p) v(xdut.in1n) v(xdut.in2p) v(xdut.in2n) v(xdut.in3p) v(xdut.in3n) v(xdut.in4p) v(xdut.in4n) v(xdut.in5p) v(xdut.in5n)
tran 50p 100n 0 200p
let vdiff = v(xdut.out5p) - v(xdut.out5n)
let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
wrdata awake_none.dat vdiff vcm
set input_awake = ( )
foreach stage 1 2 3 4 5
  let input_cm = (v(xdut.in{$stage}p) + v(xdut.in{$stage}n))/2
  meas tran input_level find input_cm at=50n
  set input_awake = ( $input_awake "$&input_level" )
end

* WOKEN STRIP WITHOUT THE TONE
* Three slots from power-up. The stage1 input droops over the sleep before slot 3, and every
* stage input leaves the precharge with some error against the awake strip.
alterparam awake=0
reset
tran 50p 2.2u 0 5n
let vdiff = v(xdut.out5p) - v(xdut.out5n)
let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
wrdata woken_none.dat vdiff vcm
let release_time = 2.1u + release
let later_time = release_time + 10n
foreach stage 1 2 3 4 5
  let input_cm = (v(xdut.in{$stage}p) + v(xdut.in{$stage}n))/2
  meas tran input_release find input_cm at=$&release_time
  meas tran input_later find input_cm at=$&later_time
  let error_release = 1000*(input_release - $input_awake[$stage])
  let error_later = 1000*(input_later - $input_awake[$stage])
  echo "input{$stage}_release_mv = $&error_release"
  echo "input{$stage}_10ns_mv = $&error_later"
end
let input_cm = (v(xdut.in1p) + v(xdut.in1n))/2
let sleep_start = 1.21u
let sleep_end = 2.1u - 1n
meas tran input_sleep_start find input_cm at=$&sleep_start
meas tran input_sleep_end find input_cm at=$&sleep_end
meas tran input_release find input_cm at=$&release_time
let stage1_droop_mv = 1000*(input_sleep_start - input_sleep_end)
let stage1_residual_mv = 1000*(input_release - $input_awake[1])
echo "stage1_droop_mv = $&stage1_droop_mv"
echo "stage1_residual_mv = $&stage1_residual_mv"

* WOKEN STRIP
* Each tone in sine and cosine phase
alterparam tone_amp=0.2m
foreach mhz 26 50 74
  alterparam tone_mhz=$mhz
  alterparam tone_phase=0
  reset
  tran 50p 2.2u 0 5n
  let vdiff = v(xdut.out5p) - v(xdut.out5n)
  let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
  wrdata woken_{$mhz}_sine.dat vdiff vcm
  alterparam tone_phase=90
  reset
  tran 50p 2.2u 0 5n
  let vdiff = v(xdut.out5p) - v(xdut.out5n)
  let vcm = (v(xdut.out5p) + v(xdut.out5n))/2
  wrdata woken_{$mhz}_cosine.dat vdiff vcm
end
.endc
.end
