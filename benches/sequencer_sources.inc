* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

* RESET AND RUN
* The clock is the deck's own: 100 MHz, rising edges crossing half the supply at 5.05 ns + k 10 ns.
Vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
Rrst rst_src rst_n 200
Vrun run_src 0 pwl(0 0 61n 0 61.1n {vdd})
Rrun run_src run 200

* REFERENCE CURRENT, GATED WITH EN
Giref vdd iref en 0 {10u/vdd}
