ifchain ac: awake gain from the source EMF to the rectifier input

.param differential=1 common=0 ripple=0

* SUPPLY AND CONTROLS
Vdd vdd 0 dc {vdd} ac {ripple}
Ven en_src 0 {vdd}
Rven en_src en 200
Vpre pre_src 0 0
Rvpre pre_src pre 200
Vrel rel_src 0 {vdd}
Rvrel rel_src rel 200
Iref vdd iref 10u

* MIXER SOURCE
Vsig sig 0 dc 0 ac 1
Vcm cm 0 {vdd/2}
Esp sp cm sig 0 {0.5*differential + common}
Esn sn cm sig 0 {-0.5*differential + common}
Rsp sp inp 500
Rsn sn inn 500

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

.control
set num_threads=1
op
print v(xdut.out5p) v(xdut.out5n) v(xdut.tail) v(det) v(det_ref)
ac dec 50 1e6 10e9
let gain_db = vdb(xdut.out5p, xdut.out5n)

* STAGE GAINS AND POLES
let stage1_db = vdb(xdut.out1p, xdut.out1n) - vdb(xdut.in1p, xdut.in1n)
let stage2_db = vdb(xdut.out2p, xdut.out2n) - vdb(xdut.in2p, xdut.in2n)
let stage3_db = vdb(xdut.out3p, xdut.out3n) - vdb(xdut.in3p, xdut.in3n)
let stage4_db = vdb(xdut.out4p, xdut.out4n) - vdb(xdut.in4p, xdut.in4n)
let stage5_db = vdb(xdut.out5p, xdut.out5n) - vdb(xdut.in5p, xdut.in5n)
meas ac gain_stage1_db find stage1_db at=50e6
meas ac stage1_low find stage1_db at=10e6
meas ac pole1 when stage1_db=stage1_low-3 fall=last
let pole_stage1_mhz = pole1/1e6
echo "pole_stage1_mhz = $&pole_stage1_mhz"
meas ac gain_stage2_db find stage2_db at=50e6
meas ac stage2_low find stage2_db at=10e6
meas ac pole2 when stage2_db=stage2_low-3 fall=last
let pole_stage2_mhz = pole2/1e6
echo "pole_stage2_mhz = $&pole_stage2_mhz"
meas ac gain_stage3_db find stage3_db at=50e6
meas ac stage3_low find stage3_db at=10e6
meas ac pole3 when stage3_db=stage3_low-3 fall=last
let pole_stage3_mhz = pole3/1e6
echo "pole_stage3_mhz = $&pole_stage3_mhz"
meas ac gain_stage4_db find stage4_db at=50e6
meas ac stage4_low find stage4_db at=10e6
meas ac pole4 when stage4_db=stage4_low-3 fall=last
let pole_stage4_mhz = pole4/1e6
echo "pole_stage4_mhz = $&pole_stage4_mhz"
meas ac gain_stage5_db find stage5_db at=50e6
meas ac stage5_low find stage5_db at=10e6
meas ac pole5 when stage5_db=stage5_low-3 fall=last
let pole_stage5_mhz = pole5/1e6
echo "pole_stage5_mhz = $&pole_stage5_mhz"
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain_db

* COMMON-MODE AND SUPPLY GAIN
* Output common mode over input common mode, and over supply ripple, at 50 MHz
alterparam differential=0
alterparam common=1
reset
ac lin 1 50e6 50e6
let cm_out = (v(xdut.out5p) + v(xdut.out5n))/2
let cm_gain_db = db(cm_out)
echo "cm_gain_db = $&cm_gain_db"
alterparam common=0
alterparam ripple=1
reset
ac lin 1 50e6 50e6
let cm_out = (v(xdut.out5p) + v(xdut.out5n))/2
let supply_gain_db = db(cm_out)
echo "supply_gain_db = $&supply_gain_db"
.endc
.end
