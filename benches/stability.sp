ifchain stability: latch margin of each stage's cross-coupled control inverters

* The cross-coupled loop closes inside each stage, so it is measured at the stage outputs. A
* differential current sees gself + gds + 1/Rf - gcross, a common-mode one gself + gds + 1/Rf + gcross,
* and the loop gain gcross / (gself + gds + 1/Rf) follows from the two output conductances.

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Rven en_src en 200
Venb enb_src 0 0
Rvenb enb_src en_b 200
Vpre pre_src 0 0
Rvpre pre_src pre 200
Vpreb preb_src 0 {vdd}
Rvpreb preb_src pre_b 200
Vrel rel_src 0 {vdd}
Rvrel rel_src rel 200
Vrelb relb_src 0 0
Rvrelb relb_src rel_b 200
Vbias bias 0 {vdd/2}

* STAGES WITH THEIR REAL LOADS
* Each stage drives its coupling capacitor into the next stage, the fifth stage (stage2 cell) drives the rectifier.
XCa1p bias a1p cap_cmim w=46.2u l=46.2u
XCa1n bias a1n cap_cmim w=46.2u l=46.2u
X1 a1p a1n o1p o1n en en_b pre pre_b vdd 0 stage1
XCo1p o1p l1p cap_cmim w=32.7u l=32.7u
XCo1n o1n l1n cap_cmim w=32.7u l=32.7u
XL1 l1p l1n m1p m1n en en_b pre pre_b vdd 0 stage2
XCa2p bias a2p cap_cmim w=32.7u l=32.7u
XCa2n bias a2n cap_cmim w=32.7u l=32.7u
X2 a2p a2n o2p o2n en en_b pre pre_b vdd 0 stage2
XCo2p o2p l2p cap_cmim w=25.8u l=25.8u
XCo2n o2n l2n cap_cmim w=25.8u l=25.8u
XL2 l2p l2n m2p m2n en en_b pre pre_b vdd 0 stage3
XCa3p bias a3p cap_cmim w=25.8u l=25.8u
XCa3n bias a3n cap_cmim w=25.8u l=25.8u
X3 a3p a3n o3p o3n en en_b pre pre_b vdd 0 stage3
XCo3p o3p l3p cap_cmim w=32.7u l=32.7u
XCo3n o3n l3n cap_cmim w=32.7u l=32.7u
XL3 l3p l3n m3p m3n en en_b pre pre_b vdd 0 stage2
XCa5p bias a5p cap_cmim w=32.7u l=32.7u
XCa5n bias a5n cap_cmim w=32.7u l=32.7u
X5 a5p a5n o5p o5n en en_b pre pre_b vdd 0 stage2
XL5 o5p o5n tail tail_ref rel rel_b pre en en_b det det_ref vdd 0 rectifier
XB5 iref en en_b tail tail_ref 0 bias_mirror
Iref vdd iref 10u

* TEST CURRENTS
.param sign=1
I1p 0 o1p dc 0 ac 1
I1n 0 o1n dc 0 ac {sign}
I2p 0 o2p dc 0 ac 1
I2n 0 o2n dc 0 ac {sign}
I3p 0 o3p dc 0 ac 1
I3n 0 o3n dc 0 ac {sign}
I5p 0 o5p dc 0 ac 1
I5n 0 o5n dc 0 ac {sign}

.control
set num_threads=1
alterparam sign=-1
reset
ac lin 1 10e6 10e6
let gdm1 = 1/real(v(o1p)) 
let gdm2 = 1/real(v(o2p))
let gdm3 = 1/real(v(o3p))
let gdm5 = 1/real(v(o5p))
alterparam sign=1
reset
ac lin 1 10e6 10e6
let gcm1 = 1/real(v(o1p))
let gcm2 = 1/real(v(o2p))
let gcm3 = 1/real(v(o3p))
let gcm5 = 1/real(v(o5p))
let margin1 = -20*log10((gcm1 - ac1.gdm1)/(gcm1 + ac1.gdm1))
let margin2 = -20*log10((gcm2 - ac1.gdm2)/(gcm2 + ac1.gdm2))
let margin3 = -20*log10((gcm3 - ac1.gdm3)/(gcm3 + ac1.gdm3))
let margin5 = -20*log10((gcm5 - ac1.gdm5)/(gcm5 + ac1.gdm5))
let margins = vector(4)
let margins[0] = margin1
let margins[1] = margin2
let margins[2] = margin3
let margins[3] = margin5
let worst = vecmin(margins)
echo "margin_stage1_db = $&margin1"
echo "margin_stage2_db = $&margin2"
echo "margin_stage3_db = $&margin3"
echo "margin_stage5_db = $&margin5"
echo "latch_margin_db = $&worst"
.endc
.end
