stage1 stability: latch margin of the drawn stage1 between its real source and load

* A differential current sees gself + gds + 1/Rf - gcross at the outputs, a common-mode one
* gself + gds + 1/Rf + gcross, and the loop gain of the cross-coupled pair follows from the two.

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

* MIXER SOURCE
Vcm cm 0 {vdd/2}
Rsp cm sp 500
Rsn cm sn 500
XCinp sp inp cap_cmim w=46.2u l=46.2u
XCinn sn inn cap_cmim w=46.2u l=46.2u

* DEVICE UNDER TEST AND ITS LOAD
X1 inp inn outp outn en en_b pre pre_b vdd 0 stage1
XCc1p outp loadp cap_cmim w=32.7u l=32.7u
XCc1n outn loadn cap_cmim w=32.7u l=32.7u
XL1 loadp loadn nextp nextn en en_b pre pre_b vdd 0 stage2

* TEST CURRENTS
.param sign=1
Ip 0 outp dc 0 ac 1
In 0 outn dc 0 ac {sign}

.control
set num_threads=1
alterparam sign=-1
reset
ac lin 1 10e6 10e6
let gdm = 1/real(v(outp))
alterparam sign=1
reset
ac lin 1 10e6 10e6
let gcm = 1/real(v(outp))
let margin = -20*log10((gcm - ac1.gdm)/(gcm + ac1.gdm))
let gdm_ms = 1e3*ac1.gdm
let gcm_ms = 1e3*gcm
echo "gdm_ms = $&gdm_ms"
echo "gcm_ms = $&gcm_ms"
echo "latch_margin_db = $&margin"
.endc
.end
