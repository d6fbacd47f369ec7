ifchain noise: awake input-referred noise, source resistors noiseless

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
Rsp sp inp 500 noisy=0
Rsn sn inn 500 noisy=0

* KLU breaks .noise, so this deck keeps the default solver
.option sparse

* Go straight to gmin stepping for the operating point. The plain Newton start fails at the
* three locked corners too, and at ff, 1.32 V, -20 C it diverges to a singular matrix, after which
* the sparse solver's gmin stepping had not finished in 30 minutes.
.option noopiter

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xdut.out5p, xdut.out5n) vsig lin 49 26e6 74e6 1
setplot noise1
let vn = inoise_spectrum
wrdata noise.dat vn
setplot noise2
print all > noise_shares.txt
.endc
.end
