model: the Verilog-A strip awake, .ac from the source EMF as in the ac bench

.control
pre_osdi @osdi@
.endc

.include @header@
.include @card@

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

* MODEL UNDER TEST
Ndut inp inn iref en pre rel det det_ref vdd 0 ifchain_fit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 100e3 3e9
let out5_re = real(v(ndut#out5))
let out5_im = imag(v(ndut#out5))
wrdata model_ac.dat out5_re out5_im
.endc
.end
