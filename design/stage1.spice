.subckt stage1 inp inn outp outn en en_b pre pre_b vdd vss

* HEADER
XMhead vddi en_b vdd vdd sg13_lv_pmos w=70.71u l=0.13u ng=18 ad=12.0p as=13.4p pd=76.9u ps=85.4u $ drops 30 mV awake at tt

* MAIN INVERTERS
XMmain_np outp inp vss vss sg13_lv_nmos w=20u l=0.3u ng=8 ad=3.4p as=4.25p pd=22.7u ps=28.4u $ gm about 6.7 mS a side at tt keeps the input noise under 6 nV/rtHz at ss, 1.08 V, 85 C
XMmain_pp outp inp vddi vdd sg13_lv_pmos w=40u l=0.3u ng=8 ad=6.8p as=8.5p pd=42.7u ps=53.4u $ twice the NMOS puts the trip point near 0.52 V
XMmain_nn outn inn vss vss sg13_lv_nmos w=20u l=0.3u ng=8 ad=3.4p as=4.25p pd=22.7u ps=28.4u $ matches the other side
XMmain_pn outn inn vddi vdd sg13_lv_pmos w=40u l=0.3u ng=8 ad=6.8p as=8.5p pd=42.7u ps=53.4u $ matches the other side

* COMMON-MODE CONTROL
XMself_np outp outp vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ with the cross pair sets the stage gain, 14.5 dB at tt
XMself_pp outp outp vddi vdd sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ same ratio as the main inverter
XMself_nn outn outn vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches the other side
XMself_pn outn outn vddi vdd sg13_lv_pmos w=8u l=0.3u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ same ratio as the main inverter
XMcross_np outn outp vss vss sg13_lv_nmos w=1.35u l=0.3u ng=1 ad=0.459p as=0.459p pd=3.38u ps=3.38u $ a third of the self-loaded pair leaves 13 dB of latch margin
XMcross_pp outn outp vddi vdd sg13_lv_pmos w=2.7u l=0.3u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u $ same ratio as the main inverter
XMcross_nn outp outn vss vss sg13_lv_nmos w=1.35u l=0.3u ng=1 ad=0.459p as=0.459p pd=3.38u ps=3.38u $ matches the other side
XMcross_pn outp outn vddi vdd sg13_lv_pmos w=2.7u l=0.3u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u $ same ratio as the main inverter

* BIAS FEEDBACK
* The switch sits at the output end of Rf. In sleep the whole resistor then stays at the input
* voltage, and its wiring capacitance draws no charge from the coupling node at wake.
XRfp inp rfp vss rppd w=0.5u l=576.9u b=0 $ 300 kohm with Cin puts the input corner near 1 MHz, so a tone switched on settles fast
XMfb_np rfp en outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ opens in sleep to keep the coupling charge
XMfb_pp rfp en_b outp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ conducts near mid-rail at slow_cold
XRfn inn rfn vss rppd w=0.5u l=576.9u b=0 $ matches the other side
XMfb_nn rfn en outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side
XMfb_pn rfn en_b outn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the other side

* PRECHARGE
XMpre_np outp pre inp vss sg13_lv_nmos w=7.5u l=0.3u ng=1 ad=2.55p as=2.55p pd=15.7u ps=15.7u $ about 1.2 kohm at mid-rail at slow_cold, settles Cin within the precharge
XMpre_pp outp pre_b inp vdd sg13_lv_pmos w=15u l=0.3u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ twice the NMOS, balances charge injection
XMpre_nn outn pre inn vss sg13_lv_nmos w=7.5u l=0.3u ng=1 ad=2.55p as=2.55p pd=15.7u ps=15.7u $ matches the other side
XMpre_pn outn pre_b inn vdd sg13_lv_pmos w=15u l=0.3u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ matches the other side
XMdummy_np inp pre_b inp vss sg13_lv_nmos w=1.875u l=0.3u ng=1 ad=0.638p as=0.638p pd=4.43u ps=4.43u $ a quarter of the NMOS switch takes back its channel charge from the input at the release
XMdummy_nn inn pre_b inn vss sg13_lv_nmos w=1.875u l=0.3u ng=1 ad=0.638p as=0.638p pd=4.43u ps=4.43u $ matches the other side

.ends stage1
