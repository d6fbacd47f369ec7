.subckt stage2 inp inn outp outn en en_b pre pre_b vdd vss

* HEADER
XMhead vddi en_b vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 ad=2.55p as=3.83p pd=16.4u ps=24.5u $ drops 33 mV awake at tt

* MAIN INVERTERS
XMmain_np outp inp vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ about a quarter of stage1, its noise is divided by stage1's gain
XMmain_pp outp inp vddi vdd sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u $ twice the NMOS puts the trip point near 0.52 V
XMmain_nn outn inn vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ matches the other side
XMmain_pn outn inn vddi vdd sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u $ matches the other side

* COMMON-MODE CONTROL
XMself_np outp outp vss vss sg13_lv_nmos w=1.8u l=0.3u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ with the cross pair gives 8.5 dB
XMself_pp outp outp vddi vdd sg13_lv_pmos w=3.6u l=0.3u ng=1 ad=1.22p as=1.22p pd=7.88u ps=7.88u $ same ratio as the main inverter
XMself_nn outn outn vss vss sg13_lv_nmos w=1.8u l=0.3u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ matches the other side
XMself_pn outn outn vddi vdd sg13_lv_pmos w=3.6u l=0.3u ng=1 ad=1.22p as=1.22p pd=7.88u ps=7.88u $ same ratio as the main inverter
XMcross_np outn outp vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ latch margin about 14 dB
XMcross_pp outn outp vddi vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same ratio as the main inverter
XMcross_nn outp outn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side
XMcross_pn outp outn vddi vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same ratio as the main inverter

* BIAS FEEDBACK
* Rf opens at both ends in sleep. The input falls with the stage before, and a meander tied to it
* would have to be recharged from the input at every wake.
XMfb_in_np rf_inp en inp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ opens in sleep, so the meander holds its awake level. A stacked pair leaks less at fast_hot but leaves the same error at the release
XMfb_in_pp rf_inp en_b inp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ with the NMOS about 27 kohm at mid-rail at slow_cold, small against Rf
XRfp rf_inp rfp vss rppd w=0.5u l=769.2u b=0 $ 400 kohm with Cc1 puts the corner near 1 MHz
XMfb_np rfp en outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ opens in sleep to keep the coupling charge
XMfb_pp rfp en_b outp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ conducts near mid-rail at slow_cold
XMfb_in_nn rf_inn en inn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side
XMfb_in_pn rf_inn en_b inn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side
XRfn rf_inn rfn vss rppd w=0.5u l=769.2u b=0 $ matches the other side
XMfb_nn rfn en outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side
XMfb_pn rfn en_b outn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side

* PRECHARGE
XMpre_np outp pre inp vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 2 kohm at mid-rail at slow_cold, settles the coupling node within the precharge
XMpre_pp outp pre_b inp vdd sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ twice the NMOS, balances charge injection
XMpre_nn outn pre inn vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches the other side
XMpre_pn outn pre_b inn vdd sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ matches the other side
XMdummy_np inp pre_b inp vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a quarter of the NMOS switch takes back its channel charge from the input at the release
XMdummy_nn inn pre_b inn vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the other side

.ends stage2
