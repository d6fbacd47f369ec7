ifchain stability: latch margin of each stage's cross-coupled control inverters, in the strip

* The cross-coupled loop closes inside each stage, so it is measured at the stage outputs. A
* differential current sees gself + gds + 1/Rf - gcross, a common-mode one gself + gds + 1/Rf + gcross,
* and the loop gain gcross / (gself + gds + 1/Rf) follows from the two output conductances.
* The strip is awake with its real source and loads, and one stage at a time gets the test
* currents, since a current at one stage's outputs is amplified into the next.

.param stage=1 sign=1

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
Vcm cm 0 {vdd/2}
Rsp cm inp 500
Rsn cm inn 500

* DEVICE UNDER TEST
.include $ROOT/design/ifchain.spice
Xdut inp inn iref en pre rel det det_ref vdd 0 ifchain

* TEST CURRENTS
I1p 0 xdut.out1p dc 0 ac {stage == 1 ? 1 : 0}
I1n 0 xdut.out1n dc 0 ac {stage == 1 ? sign : 0}
I2p 0 xdut.out2p dc 0 ac {stage == 2 ? 1 : 0}
I2n 0 xdut.out2n dc 0 ac {stage == 2 ? sign : 0}
I3p 0 xdut.out3p dc 0 ac {stage == 3 ? 1 : 0}
I3n 0 xdut.out3n dc 0 ac {stage == 3 ? sign : 0}
I4p 0 xdut.out4p dc 0 ac {stage == 4 ? 1 : 0}
I4n 0 xdut.out4n dc 0 ac {stage == 4 ? sign : 0}
I5p 0 xdut.out5p dc 0 ac {stage == 5 ? 1 : 0}
I5n 0 xdut.out5n dc 0 ac {stage == 5 ? sign : 0}

.control
set num_threads=1
set worst_margin = 1e3
foreach k 1 2 3 4 5
  alterparam stage=$k
  alterparam sign=-1
  reset
  ac lin 1 10e6 10e6
  let gdm = 1/real(v(xdut.out{$k}p))
  set gdm_value = "$&gdm"
  alterparam sign=1
  reset
  ac lin 1 10e6 10e6
  let gdm = $gdm_value
  let gcm = 1/real(v(xdut.out{$k}p))
  let margin = -20*log10((gcm - gdm)/(gcm + gdm))
  echo "margin_stage{$k}_db = $&margin"
  let worst = $worst_margin
  if margin < worst
    set worst_margin = "$&margin"
  end
end
echo "latch_margin_db = $worst_margin"
.endc
.end
