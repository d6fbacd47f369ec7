* SLOT MODE
* pre falls, and the tone starts, at release after enable. With awake=1 the same sources hold the
* strip awake from t=0.
.param release=10n awake=0

* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 {awake*vdd} 20n {vdd})

* SLOT CONTROLS
* en, pre and rel as the sequencer gives them, slots enabled at 0.1, 1.1, 2.1 us and on. pre
* comes through the sequencer's own output cell, the kit's 16x buffer.
Ven en_src 0 dc {vdd} pulse({awake*vdd} {vdd} 100n 100p 100p 99.9n 1u)
Rven en_src en 200
Vpre pre_src 0 dc 0 pulse(0 {(1 - awake)*vdd} 100n 100p 100p {release - 100p} 1u)
Xpre_buffer pre pre_src vdd 0 sg13g2_buf_16
Vrel rel_src 0 dc {vdd} pulse({awake*vdd} {vdd} 120n 100p 100p 74.9n 1u)
Rvrel rel_src rel 200
Iref vdd iref dc 10u pulse({awake*10u} 10u 100n 100p 100p 99.9n 1u)
