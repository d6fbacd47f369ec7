.include $ROOT/benches/slot_controls.inc

* MIXER SOURCE
* The mixer wakes with the strip, and its common mode steps by 20 mV at enable. The tone starts at
* the precharge release: a tone present during precharge is sampled onto Cin and decays with the
* input corner, which no pulse meets because it arrives 20 ns after enable.
* Held awake, the strip sits at the stepped common mode and gets one burst, tone_lead after t=0.
* The tone phase restarts with every burst, so each slot sees the same burst.
.param tone_mhz=50 tone_lead=5n
.param tone_start={awake ? tone_lead : 100n + release}
Vwake wake 0 dc 1 pulse({awake} 1 100n 100p 100p 99.9n 1u)
Vtone tone_gate 0 dc 0 pulse(0 1 {tone_start} 100p 100p {100n - release - 100p} 1u)
Bsp sp 0 v = {vdd/2} + 0.02*v(wake) + 0.5*{tone_amp}*v(tone_gate)*sin(2*pi*{tone_mhz*1e6}*(time - {tone_start} - 1u*floor((time - {tone_start})/1u)) + {tone_phase}*pi/180)
Bsn sn 0 v = {vdd/2} + 0.02*v(wake) - 0.5*{tone_amp}*v(tone_gate)*sin(2*pi*{tone_mhz*1e6}*(time - {tone_start} - 1u*floor((time - {tone_start})/1u)) + {tone_phase}*pi/180)
Rsp sp inp 500
Rsn sn inn 500
