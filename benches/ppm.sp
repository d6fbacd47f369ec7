ifchain ppm: whole strip with the sequencer, a 26 MHz symbol and a 74 MHz symbol after two lead-in slots

* Slots start at first_enable + k us (the clock edge that samples run, plus the sequencer output
* delay). The measurement fails if an enable edge moves from there. Symbol 0 carries its 26 MHz
* pulse in slot 3, symbol 1 its 74 MHz pulse in slot 6.
.param pulse_amp=1m if_phase=0 first_enable=65.2n
.param start26={first_enable + 2.02u} start74={first_enable + 5.02u}

.include $ROOT/benches/sequencer_sources.inc

* SEQUENCER
.include $ROOT/syn/sequencer_cosim.spice
Xseq clk rst_n run en_seq pre_seq rel_seq vdd 0 sequencer_cosim
Ren en_seq en 200
Rpre pre_seq pre 200
Rrel rel_seq rel 200

* MIXER SOURCE
* The mixer wakes with the strip and its common mode steps by 20 mV at enable.
Vwake wake 0 pulse(0 1 {first_enable} 100p 100p 99.9n 1u)
V26 gate26 0 pwl(0 0 {start26} 0 {start26 + 0.1n} 1 {start26 + 80n} 1 {start26 + 80.1n} 0)
V74 gate74 0 pwl(0 0 {start74} 0 {start74 + 0.1n} 1 {start74 + 80n} 1 {start74 + 80.1n} 0)
Bsp sp 0 v = {vdd/2} + 0.02*v(wake) + 0.5*{pulse_amp}*(v(gate26)*sin(2*pi*26e6*(time - {start26}) + {if_phase}*pi/180) + v(gate74)*sin(2*pi*74e6*(time - {start74}) + {if_phase}*pi/180))
Bsn sn 0 v = {vdd/2} + 0.02*v(wake) - 0.5*{pulse_amp}*(v(gate26)*sin(2*pi*26e6*(time - {start26}) + {if_phase}*pi/180) + v(gate74)*sin(2*pi*74e6*(time - {start74}) + {if_phase}*pi/180))
Rsp sp inp 500
Rsn sn inn 500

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
shell ln -sf $ROOT/build/syn/sequencer.vvp sequencer.vvp
save v(det) v(det_ref) v(en)
tran 50p 6.06u 0 500p
let vdet = v(det) - v(det_ref)
let enable = v(en)
wrdata tran.dat vdet enable
.endc
.end
