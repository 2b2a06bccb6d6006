* TAP SELECTS, one-hot for the parameter mode, through 1 kohm as logic_if drives them
vsel0 sel0_src 0 {mode == 0 ? vdd : 0}
vsel1 sel1_src 0 {mode == 1 ? vdd : 0}
vsel2 sel2_src 0 {mode == 2 ? vdd : 0}
vsel3 sel3_src 0 {mode == 3 ? vdd : 0}
vsel4 sel4_src 0 {mode == 4 ? vdd : 0}
vsel5 sel5_src 0 {mode == 5 ? vdd : 0}
vsel6 sel6_src 0 {mode == 6 ? vdd : 0}
vsel7 sel7_src 0 {mode == 7 ? vdd : 0}
vselb0 selb0_src 0 {mode == 0 ? 0 : vdd}
vselb1 selb1_src 0 {mode == 1 ? 0 : vdd}
vselb2 selb2_src 0 {mode == 2 ? 0 : vdd}
vselb3 selb3_src 0 {mode == 3 ? 0 : vdd}
vselb4 selb4_src 0 {mode == 4 ? 0 : vdd}
vselb5 selb5_src 0 {mode == 5 ? 0 : vdd}
vselb6 selb6_src 0 {mode == 6 ? 0 : vdd}
vselb7 selb7_src 0 {mode == 7 ? 0 : vdd}
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
rsel4 sel4_src sel4 1k
rsel5 sel5_src sel5 1k
rsel6 sel6_src sel6 1k
rsel7 sel7_src sel7 1k
rselb0 selb0_src sel_b0 1k
rselb1 selb1_src sel_b1 1k
rselb2 selb2_src sel_b2 1k
rselb3 selb3_src sel_b3 1k
rselb4 selb4_src sel_b4 1k
rselb5 selb5_src sel_b5 1k
rselb6 selb6_src sel_b6 1k
rselb7 selb7_src sel_b7 1k
