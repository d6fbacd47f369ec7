ifchain ppm: whole strip with the sequencer, a 26 MHz symbol and a 74 MHz symbol after two lead-in slots

* Slots start at first_enable + k us (the clock edge that samples run, plus the sequencer output
* delay). The measurement fails if an enable edge moves from there. Symbol 0 carries its 26 MHz
* pulse in slot 3, symbol 1 its 74 MHz pulse in slot 6.
.param pulse_amp=1m if_phase=0 first_enable=65.2n
.param start26={first_enable + 2.02u} start74={first_enable + 5.02u}

.include $ROOT/benches/sequencer_sources.inc

* CLOCK
* 100 MHz, its rising edges crossing half the supply at 5.05 ns + k 10 ns. The co-simulated
* sequencer samples clk at the time steps. From 62.5 to 172.5 ns of every 1 us, around the edges
* on which en, pre and rel switch, clk comes from a piecewise-linear train whose corners are
* breakpoints, so those edges fall where the pulse source of the transistor benches puts them.
* Elsewhere it is a smooth clock of the same phase with no breakpoints, so the sleeps take 2 ns
* steps: each half period still gets two or more, so the count misses no edge. The two parts
* switch over in the middle of a low phase.
Vclk_edges clk_edges 0 pwl(
+ 0 0 65n 0 65.1n {vdd} 70n {vdd}
+ 70.1n 0 75n 0 75.1n {vdd} 80n {vdd}
+ 80.1n 0 85n 0 85.1n {vdd} 90n {vdd}
+ 90.1n 0 95n 0 95.1n {vdd} 100n {vdd}
+ 100.1n 0 105n 0 105.1n {vdd} 110n {vdd}
+ 110.1n 0 115n 0 115.1n {vdd} 120n {vdd}
+ 120.1n 0 125n 0 125.1n {vdd} 130n {vdd}
+ 130.1n 0 135n 0 135.1n {vdd} 140n {vdd}
+ 140.1n 0 145n 0 145.1n {vdd} 150n {vdd}
+ 150.1n 0 155n 0 155.1n {vdd} 160n {vdd}
+ 160.1n 0 165n 0 165.1n {vdd} 170n {vdd}
+ 170.1n 0 1u 0) r=0
Bclk clk_src 0 v = v(clk_edges) + ((time - 1u*floor(time/1u) > 62.5n) && (time - 1u*floor(time/1u) < 172.5n) ? 0 :
+ {vdd}*(0.5 + 0.5*tanh(8*sin(2*pi*100e6*(time - 5.05n)))))
Rclk clk_src clk 50

* SEQUENCER
.include $ROOT/syn/sequencer_cosim.spice
Xseq clk rst_n run en_seq pre_seq rel_seq vdd 0 sequencer_cosim
Ren en_seq en 200
Xpre_buffer pre pre_seq vdd 0 sg13g2_buf_16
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

* TIME STEP
* Over the wakes of slots 3 and 6, which carry the pulses, this 100 MHz sine on a capacitor of its
* own, with no connection to the strip, makes the truncation-error control take steps of a few
* hundred ps, as the 500 ps limit did that held the whole run before. Elsewhere the steps may grow
* to 2 ns.
Vpace_gate pace_gate 0 pwl(0 0 {start26 - 20.1n} 0 {start26 - 20n} 1 {start26 + 100n} 1 {start26 + 100.1n} 0
+ {start74 - 20.1n} 0 {start74 - 20n} 1 {start74 + 100n} 1 {start74 + 100.1n} 0)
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
shell ln -sf $ROOT/build/syn/sequencer.vvp sequencer.vvp
save v(det) v(det_ref) v(en)
tran 50p 6.06u 0 2n
let vdet = v(det) - v(det_ref)
let enable = v(en)
wrdata tran.dat vdet enable
.endc
.end
