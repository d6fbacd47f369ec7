model: the Verilog-A strip held awake with a seeded input noise source behind the mixer source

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

* MIXER SOURCE WITH ITS INPUT NOISE
* Samples every @noise_step@ s, linearly interpolated, sized from the transistor .noise
Anoise [%vd(noise 0)] input_noise
.model input_noise filesource (file="@noise_file@" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Bsp sp 0 v = {vdd/2} + 0.5*v(noise)
Bsn sn 0 v = {vdd/2} - 0.5*v(noise)
Rsp sp inp 500
Rsn sn inn 500

* MODEL UNDER TEST
Ndut inp inn iref en pre rel det det_ref vdd 0 ifchain_fit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ndut#out5)
tran 50p @stop@ 0 @noise_step@
let vrect = v(ndut#out5)
wrdata model_noise.dat vrect
.endc
.end
