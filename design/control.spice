.subckt control en pre rel en_o en_b pre_o pre_b rel_o rel_b vdd vss

* ENABLE
* The complement runs through three stages and the true output through two, and the stage sizes
* are chosen so both paths have the same delay. The weak cross-coupled pair trims the remaining skew.
Xen_t1 en_t en vdd vss sg13g2_inv_2 $ fanout of four into en_t2
Xen_t2 en_o en_t vdd vss sg13g2_inv_8 $ about 190 fF of drawn line and switch gates, 210 ps edge at slow_cold
Xen_c1 en_c1 en vdd vss sg13g2_inv_4
Xen_c2 en_c2 en_c1 vdd vss sg13g2_inv_8
Xen_c3 en_b en_c2 vdd vss sg13g2_inv_16 $ 460 fF of header and switch gates
Xen_k1 en_b en_o vdd vss sg13g2_inv_1
Xen_k2 en_o en_b vdd vss sg13g2_inv_1

* PRECHARGE
* Each output drives about 200 fF of drawn line besides the switch gates, so both end in the
* largest kit inverter. pre_b takes one stage from pre and pre_o two, so every precharge gate is
* off within about 120 ps of pre's edge at slow_cold, and the pre input presents about 90 fF.
Xpre_t1 pre_t pre vdd vss sg13g2_inv_16
Xpre_t2 pre_o pre_t vdd vss sg13g2_inv_16
Xpre_c1 pre_b pre vdd vss sg13g2_inv_16
Xpre_k1 pre_b pre_o vdd vss sg13g2_inv_1
Xpre_k2 pre_o pre_b vdd vss sg13g2_inv_1

* RELEASE
Xrel_t1 rel_t rel vdd vss sg13g2_inv_1
Xrel_t2 rel_o rel_t vdd vss sg13g2_inv_1 $ about 145 fF drawn, smallest cell keeps the edge above 100 ps
Xrel_c1 rel_c1 rel vdd vss sg13g2_inv_1
Xrel_c2 rel_c2 rel_c1 vdd vss sg13g2_inv_1
Xrel_c3 rel_b rel_c2 vdd vss sg13g2_inv_1 $ matches rel_o
Xrel_k1 rel_b rel_o vdd vss sg13g2_inv_1
Xrel_k2 rel_o rel_b vdd vss sg13g2_inv_1

.ends control
