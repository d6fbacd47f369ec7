.subckt ifchain inp inn iref en pre rel det det_ref vdd vss

* CONTROL BUFFERS
Xcontrol en pre rel en_o en_b pre_o pre_b rel_o rel_b vdd vss control

* INPUT COUPLING
* Each top plate faces the stage input it feeds, and each bottom plate, with its larger
* parasitic capacitance, the source or the stage output before it.
XCinp in1p inp cap_cmim w=46.2u l=46.2u $ 3.2 pF, input corner near 1 MHz with stage1's Rf
XCinn in1n inn cap_cmim w=46.2u l=46.2u $ matches XCinp

* GAIN STAGES
Xstage1 in1p in1n out1p out1n en_o en_b pre_o pre_b vdd vss stage1
XCc1p in2p out1p cap_cmim w=32.7u l=32.7u $ 1.6 pF, corner near 1 MHz with stage2's Rf
XCc1n in2n out1n cap_cmim w=32.7u l=32.7u $ matches XCc1p
Xstage2 in2p in2n out2p out2n en_o en_b pre_o pre_b vdd vss stage2
XCc2p in3p out2p cap_cmim w=25.8u l=25.8u $ 1 pF, corner near 1 MHz with stage3's Rf
XCc2n in3n out2n cap_cmim w=25.8u l=25.8u $ matches XCc2p
Xstage3 in3p in3n out3p out3n en_o en_b pre_o pre_b vdd vss stage3
XCc3p in4p out3p cap_cmim w=25.8u l=25.8u $ 1 pF, corner near 1 MHz with stage3's Rf
XCc3n in4n out3n cap_cmim w=25.8u l=25.8u $ matches XCc3p
Xstage4 in4p in4n out4p out4n en_o en_b pre_o pre_b vdd vss stage3
XCc4p in5p out4p cap_cmim w=32.7u l=32.7u $ 1.6 pF, corner near 1 MHz with the fifth stage's Rf
XCc4n in5n out4n cap_cmim w=32.7u l=32.7u $ matches XCc4p
Xstage5 in5p in5n out5p out5n en_o en_b pre_o pre_b vdd vss stage2 $ lighter load than Cc2 puts on stage2, pole near 640 MHz at tt

* DETECTOR
Xrectifier out5p out5n tail tail_ref rel_o rel_b pre_o en_o en_b det det_ref vdd vss rectifier
Xbias iref en_o en_b tail tail_ref vss bias_mirror

.ends ifchain
