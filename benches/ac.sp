ifchain ac: awake gain from the source EMF to the rectifier input

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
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
Esp sp cm sig 0 0.5
Esn sn cm sig 0 -0.5
Rsp sp inp 500
Rsn sn inn 500

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

.control
set num_threads=1
op
print v(xdut.out5p) v(xdut.out5n) v(xdut.tail) v(det) v(det_ref)
ac dec 50 1e6 1e9
let gain_db = vdb(xdut.out5p, xdut.out5n)
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain_db
.endc
.end
