.subckt stage1 inp inn outp outn en en_b pre pre_b vdd vss

* HEADER
XMhead vddi en_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.1u $ drops about 30 mV at 0.6 mA, tt

* MAIN INVERTERS
XMmain_np outp inp vss vss sg13_lv_nmos w=11u l=0.3u ng=4 ad=1.87p as=2.81p pd=12.4u ps=18.5u $ gm about 3.7 mS a side at tt sets the input noise
XMmain_pp outp inp vddi vdd sg13_lv_pmos w=22u l=0.3u ng=4 ad=3.74p as=5.61p pd=23.4u ps=35u $ twice the NMOS puts the trip point near 0.52 V
XMmain_nn outn inn vss vss sg13_lv_nmos w=11u l=0.3u ng=4 ad=1.87p as=2.81p pd=12.4u ps=18.5u $ matches the other side
XMmain_pn outn inn vddi vdd sg13_lv_pmos w=22u l=0.3u ng=4 ad=3.74p as=5.61p pd=23.4u ps=35u $ matches the other side

* COMMON-MODE CONTROL
XMself_np outp outp vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ with the cross pair gives 12 dB
XMself_pp outp outp vddi vdd sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u $ same ratio as the main inverter
XMself_nn outn outn vss vss sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches the other side
XMself_pn outn outn vddi vdd sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u $ same ratio as the main inverter
XMcross_np outn outp vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a third of the self-loaded pair leaves about 10 dB of latch margin
XMcross_pp outn outp vddi vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same ratio as the main inverter
XMcross_nn outp outn vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the other side
XMcross_pn outp outn vddi vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same ratio as the main inverter

* BIAS FEEDBACK
XRfp outp rfp vss rppd w=0.5u l=288.5u b=0 $ 150 kohm with Cin keeps the input high-pass corner below 5 MHz
XMfb_np rfp en inp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ opens in sleep to keep the coupling charge
XMfb_pp rfp en_b inp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ conducts near mid-rail at slow_cold
XRfn outn rfn vss rppd w=0.5u l=288.5u b=0 $ matches the other side
XMfb_nn rfn en inn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side
XMfb_pn rfn en_b inn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side

* PRECHARGE
XMpre_np outp pre inp vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ shorts input to output in 10 ns of precharge
XMpre_pp outp pre_b inp vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the NMOS, balances charge injection
XMpre_nn outn pre inn vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the other side
XMpre_pn outn pre_b inn vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches the other side

* WIRE LOAD
Cwire_outp outp vss 5f $ estimated wire load
Cwire_outn outn vss 5f $ estimated wire load
Cwire_inp inp vss 3f $ estimated wire load
Cwire_inn inn vss 3f $ estimated wire load
Cwire_vddi vddi vss 10f $ estimated wire load, virtual supply rail

.ends stage1
