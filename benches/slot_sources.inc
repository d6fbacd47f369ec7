.include $ROOT/benches/slot_controls.inc

* MIXER SOURCE
* The mixer wakes with the strip, and its common mode steps by 20 mV at enable. The tone starts at
* the precharge release: a tone present during precharge is sampled onto Cin and decays with the
* input corner, which no pulse meets because it arrives 20 ns after enable.
Vwake wake 0 dc 1 pulse(0 1 100n 100p 100p 99.9n 1u)
Vtone tone_gate 0 dc 1 pulse(0 1 110n 100p 100p 89.9n 1u)
Vsig sig 0 dc 0 ac {tone_amp}
Bsp sp 0 v = {vdd/2} + 0.02*v(wake) + 0.5*(v(sig) + {tone_amp}*v(tone_gate)*sin(2*pi*50e6*(time - 2.11u) + {tone_phase}*pi/180))
Bsn sn 0 v = {vdd/2} + 0.02*v(wake) - 0.5*(v(sig) + {tone_amp}*v(tone_gate)*sin(2*pi*50e6*(time - 2.11u) + {tone_phase}*pi/180))
Rsp sp inp 500
Rsn sn inn 500
