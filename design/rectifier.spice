.subckt rectifier inp inn tail tail_ref rel rel_b pre en en_b det det_ref vdd vss

* DETECTOR PAIR
XMp vdd inp tail vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ weak inversion at 8 uA, about 20 fF on each gate
XMn vdd inn tail vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ matches XMp

* REPLICA LOW-PASS
* Each replica gate follows its own input below the band. A slow differential offset then lifts
* tail_ref as much as tail, which cancels the offset that a saturated slot leaves on the coupling
* capacitors at slow_cold. The switches open in sleep, when the fifth stage's outputs collapse,
* so the replica capacitors keep the awake level. They sit at the input end, so the resistor's own
* capacitance also stays at that level. While pre is high XMrsp and XMrsn tie each replica gate to
* its precharged input past the resistor, so an imbalance held from a saturated slot is cleared.
XMlp inp en lpp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small against 200 kohm, little charge on 0.1 pF
XMlp_b inp en_b lpp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ conducts near mid-rail at slow_cold, cancels the NMOS charge
XMln inn en lpn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XMlp
XMln_b inn en_b lpn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches XMlp_b
XRcmp lpp cmp vss rppd w=0.5u l=384u b=0 $ 200 kohm, light load on the fifth stage
XRcmn lpn cmn vss rppd w=0.5u l=384u b=0 $ 200 kohm, matches Rcmp
XClp cmp vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, with the gate a corner near 6.5 MHz keeps the 26 MHz band edge off the replica
XCln cmn vss cap_cmim w=8.2u l=8.2u $ matches XClp
XMrsp inp pre cmp vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 2 ns against XClp at slow_cold, 100 mV falls below 1 mV within the 10 ns precharge
XMrsn inn pre cmn vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XMrsp

* REPLICA PAIR
XMrp vdd cmp tail_ref vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ copy of XMp
XMrn vdd cmn tail_ref vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ copy of XMn

* MAIN FILTER
* The switches sit at the filter input, so rel low isolates both capacitors from the tail
XTn tail rel sw vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ carries the low tail voltage, long enough for a low threshold
XTp tail rel_b sw vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 $ balances the NMOS charge injection
XR1 sw mid vss rppd w=0.5u l=3.6u b=0 $ 2 kohm, with the tail and switch about 6 kohm
XC1 mid vss cap_cmim w=31.6u l=31.6u $ 1.5 pF, first pole near 18 MHz
XR2 mid det vss rppd w=0.5u l=57.5u b=0 $ 30 kohm, high enough to keep C1 unloaded
XC2 det vss cap_cmim w=14.8u l=14.8u $ 0.33 pF, second pole near 16 MHz

* REPLICA FILTER
XTrn tail_ref rel sw_ref vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ copy of XTn
XTrp tail_ref rel_b sw_ref vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 $ copy of XTp
XR1r sw_ref mid_ref vss rppd w=0.5u l=3.6u b=0 $ copy of XR1
XC1r mid_ref vss cap_cmim w=31.6u l=31.6u $ copy of XC1
XR2r mid_ref det_ref vss rppd w=0.5u l=57.5u b=0 $ copy of XR2
XC2r det_ref vss cap_cmim w=14.8u l=14.8u $ copy of XC2

* FILTER RESET
* While pre is high each filter node is shorted to its replica, so the filter starts every slot
* from one level and keeps nothing of a saturated slot. Minimum length gives the highest
* threshold, and the switches stay above 80 Mohm across the held det - det_ref at fast_hot.
XSmid mid pre mid_ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ 1.2 to 1.8 kohm at slow_cold, about 1.5 ns against C1 and C1r
XSdet det pre det_ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ 2.6 to 4 kohm at slow_cold, about 1.3 ns against C2 and the demodulator load

.ends rectifier
