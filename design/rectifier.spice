.subckt rectifier inp inn tail tail_ref rel rel_b det det_ref vdd vss

* DETECTOR PAIR
XMp vdd inp tail vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ weak inversion at 8 uA, about 20 fF on each gate
XMn vdd inn tail vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ matches XMp

* COMMON-MODE DIVIDER
XRcmp inp cm vss rppd w=0.5u l=384u b=0 $ 200 kohm, light load on the fifth stage
XRcmn inn cm vss rppd w=0.5u l=384u b=0 $ 200 kohm, matches Rcmp

* REPLICA PAIR
XMrp vdd cm tail_ref vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ copy of XMp
XMrn vdd cm tail_ref vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05 $ copy of XMn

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

* WIRE LOAD
Cw_tail tail vss 5f $ estimated wire load
Cw_tail_ref tail_ref vss 5f $ estimated wire load
Cw_cm cm vss 3f $ estimated wire load
Cw_sw sw vss 2f $ estimated wire load
Cw_sw_ref sw_ref vss 2f $ estimated wire load

.ends rectifier
