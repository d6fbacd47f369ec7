* SUPPLY
Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

* CLOCK, RESET AND RUN
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
Rrst rst_src rst_n 200
Vrun run_src 0 pwl(0 0 61n 0 61.1n {vdd})
Rrun run_src run 200

* REFERENCE CURRENT, GATED WITH EN
Giref vdd iref en 0 {10u/vdd}
