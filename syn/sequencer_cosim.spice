.subckt sequencer_cosim clk rst_n run en pre rel vdd vss

* INPUT THRESHOLDS
Asample [%vd(clk vss) %vd(rst_n vss) %vd(run vss)] [clk_d rst_n_d run_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* RTL
* The testbench links sequencer.vvp into its run folder, because ngspice lowers the case of this path.
* The 100 ps output delay stands in for the clock-to-output time of the kit flops.
Artl [clk_d rst_n_d run_d] [en_d pre_d rel_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=100p

* OUTPUT DRIVERS
Adrive [en_d pre_d rel_d] [%vd(en vss) %vd(pre vss) %vd(rel vss)] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sequencer_cosim
