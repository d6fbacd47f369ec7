.subckt ifchain inp inn iref en pre rel det det_ref vdd vss

* CONTROL BUFFERS
Xcontrol en pre rel en_o en_b pre_o pre_b rel_o rel_b vdd vss control

* INPUT COUPLING
XCinp inp in1p cap_cmim w=46.2u l=46.2u $ 3.2 pF, input corner near 1 MHz with stage1's Rf
XCinn inn in1n cap_cmim w=46.2u l=46.2u $ matches XCinp

* GAIN STAGES
Xstage1 in1p in1n out1p out1n en_o en_b pre_o pre_b vdd vss stage1
XCc1p out1p in2p cap_cmim w=32.7u l=32.7u $ 1.6 pF, corner near 1 MHz with stage2's Rf
XCc1n out1n in2n cap_cmim w=32.7u l=32.7u $ matches XCc1p
Xstage2 in2p in2n out2p out2n en_o en_b pre_o pre_b vdd vss stage2
XCc2p out2p in3p cap_cmim w=25.8u l=25.8u $ 1 pF, corner near 1 MHz with stage3's Rf
XCc2n out2n in3n cap_cmim w=25.8u l=25.8u $ matches XCc2p
Xstage3 in3p in3n out3p out3n en_o en_b pre_o pre_b vdd vss stage3
XCc3p out3p in4p cap_cmim w=25.8u l=25.8u $ 1 pF, corner near 1 MHz with stage3's Rf
XCc3n out3n in4n cap_cmim w=25.8u l=25.8u $ matches XCc3p
Xstage4 in4p in4n out4p out4n en_o en_b pre_o pre_b vdd vss stage3
XCc4p out4p in5p cap_cmim w=32.7u l=32.7u $ 1.6 pF, corner near 1 MHz with the fifth stage's Rf
XCc4n out4n in5n cap_cmim w=32.7u l=32.7u $ matches XCc4p
Xstage5 in5p in5n out5p out5n en_o en_b pre_o pre_b vdd vss stage2 $ lighter load than Cc2 puts on stage2, pole near 640 MHz at tt

* DETECTOR
Xrectifier out5p out5n tail tail_ref rel_o rel_b pre_o en_o en_b det det_ref vdd vss rectifier
Xbias iref en_o en_b tail tail_ref vss bias_mirror

* WIRE LOAD
Cwire_en_b en_b vss 30f $ estimated wire load, runs along all five stages
Cwire_en_o en_o vss 30f $ estimated wire load
Cwire_pre_o pre_o vss 30f $ estimated wire load
Cwire_pre_b pre_b vss 30f $ estimated wire load
Cwire_out1p out1p vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out1n out1n vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out2p out2p vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out2n out2n vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out3p out3p vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out3n out3n vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out4p out4p vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out4n out4n vss 5f $ estimated wire load, stage to coupling capacitor
Cwire_out5p out5p vss 10f $ estimated wire load, stage5 to rectifier
Cwire_out5n out5n vss 10f $ estimated wire load, stage5 to rectifier

.ends ifchain
