ifchain overload: a saturating pulse before each of two 1 mV symbols, empty slot first and pulse slot first

* Slots are enabled at 0.1 us + k us. Slots 3 and 6 carry the saturating pulse. The first symbol
* has its empty slot in slot 4 and its 1 mV pulse in slot 5, the second its pulse in slot 7 and its
* empty slot in slot 8. Both pulses are at 74 MHz, where a saturated slot leaves the largest offset
* on the coupling capacitors at slow_cold and a 1 mV pulse rises least.
.param sat_amp=50m sat_freq=74e6 sat_phase=0 pulse_amp=1m pulse_freq=74e6

.include $ROOT/benches/slot_controls.inc

* MIXER SOURCE
* The mixer wakes with the strip and its common mode steps by 20 mV at enable.
Vwake wake 0 dc 1 pulse(0 1 100n 100p 100p 99.9n 1u)
Vsat sat_gate 0 pwl(0 0 2120n 0 2120.1n 1 2200n 1 2200.1n 0 5120n 0 5120.1n 1 5200n 1 5200.1n 0)
Vpulse pulse_gate 0 pwl(0 0 4120n 0 4120.1n 1 4200n 1 4200.1n 0 6120n 0 6120.1n 1 6200n 1 6200.1n 0)
Bsp sp 0 v = {vdd/2} + 0.02*v(wake) + 0.5*({sat_amp}*v(sat_gate)*sin(2*pi*{sat_freq}*(time - 2120n) + {sat_phase}*pi/180) + {pulse_amp}*v(pulse_gate)*sin(2*pi*{pulse_freq}*(time - 4120n)))
Bsn sn 0 v = {vdd/2} + 0.02*v(wake) - 0.5*({sat_amp}*v(sat_gate)*sin(2*pi*{sat_freq}*(time - 2120n) + {sat_phase}*pi/180) + {pulse_amp}*v(pulse_gate)*sin(2*pi*{pulse_freq}*(time - 4120n)))
Rsp sp inp 500
Rsn sn inn 500

* TIME STEP
* The run may take 2 ns steps, which the sleeps and the wakes without a tone use. Over the wakes
* of slots 3, 5, 6 and 7, which carry a tone, this 100 MHz sine on a capacitor of its own, with no
* connection to the strip, makes the truncation-error control take steps of 180 ps in the median
* and 450 ps at the 90th percentile, against 120 and 500 ps under the 500 ps limit that held the
* whole run before. At tt the margins moved by 0.1 mV against that run.
Vpace_gate pace_gate 0 pwl(0 0 2100n 0 2100.1n 1 2220n 1 2220.1n 0 4100n 0 4100.1n 1 4220n 1 4220.1n 0
+ 5100n 0 5100.1n 1 5220n 1 5220.1n 0 6100n 0 6100.1n 1 6220n 1 6220.1n 0)
Bpace pace 0 v = v(pace_gate)*sin(2*pi*100e6*time)
Cpace pace 0 1n

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

* DEMODULATOR LOAD
Cdet det 0 0.3p
Rdet det 0 250meg
Cdet_ref det_ref 0 0.3p
Rdet_ref det_ref 0 250meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det) v(det_ref)
tran 50p 8.1u 0 2n
let vdet = v(det) - v(det_ref)
wrdata tran.dat vdet

* SATURATED SLOT
meas tran held_lead find vdet at=2.09u
meas tran held_saturated find vdet at=3.09u
let saturated = 1000*(held_saturated - held_lead)
echo "saturated_mv = $&saturated"
.endc
.end
