* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 pwl(0 0 1 0)
rpd pd_src pd 1k
vpdb pdb_src 0 pwl(0 {vdd} 1 {vdd})
rpdb pdb_src pd_b 1k

* TAP SELECTS through 1 kohm as logic_if drives them, mode 0 to begin
vsel0 sel0_src 0 pwl(0 {vdd} 1 {vdd})
vsel1 sel1_src 0 pwl(0 0 1 0)
vsel2 sel2_src 0 pwl(0 0 1 0)
vsel3 sel3_src 0 pwl(0 0 1 0)
vsel4 sel4_src 0 pwl(0 0 1 0)
vsel5 sel5_src 0 pwl(0 0 1 0)
vsel6 sel6_src 0 pwl(0 0 1 0)
vsel7 sel7_src 0 pwl(0 0 1 0)
vselb0 selb0_src 0 pwl(0 0 1 0)
vselb1 selb1_src 0 pwl(0 {vdd} 1 {vdd})
vselb2 selb2_src 0 pwl(0 {vdd} 1 {vdd})
vselb3 selb3_src 0 pwl(0 {vdd} 1 {vdd})
vselb4 selb4_src 0 pwl(0 {vdd} 1 {vdd})
vselb5 selb5_src 0 pwl(0 {vdd} 1 {vdd})
vselb6 selb6_src 0 pwl(0 {vdd} 1 {vdd})
vselb7 selb7_src 0 pwl(0 {vdd} 1 {vdd})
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

* THRESHOLDS, TAPS OF A DIVIDER FROM A 1.0 V REFERENCE
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 2.4 GHz (1.5 ohm)
* The carrier amplitude amp_rf is the deck's own.
vport port 0 dc 0 ac 1 sin(0 {amp_rf} 2.4e9)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

* TEST CURRENTS AND FORCE
* isink pulls extra current through the mirror's diode, ivcas moves the cascode bias and iprobe is the
* small-signal drive of the output pole. vforce sets the comparators' input through rforce, which is
* 1 Tohm except in the comparator runs.
isink d 0 dc 0
ivcas 0 vcas dc 0
iprobe 0 d dc 0 ac 0
vforce force_src 0 dc 0 pwl(0 0 1 0)
rforce force_src out 1e12

* DETECTOR PATH AND COMPARATORS, wired and loaded as in the macro
xbias vdd pd pd_b g_rep iladder vcas itail_lo itail_hi 0 sink sink bias_ref
xcore rf vb g_rep vcas d 0 vsrc det_core
xmirror vdd d out pd 0 vsrc det_mirror
xladder vdd g_rep iladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 pd vb 0 mode_ladder
xcomp_lo vdd vref_lo out itail_lo pd lo 0 comp_lo
xcomp_hi vdd out vref_hi itail_hi pd hi 0 comp_hi
xw_g_rep g_rep 0 cparasitic c=6f
xw_iladder iladder 0 cparasitic c=4f
xw_vcas vcas 0 cparasitic c=4f
xw_vsrc vsrc 0 cparasitic c=4f
xw_d d 0 cparasitic c=3f
xw_out out 0 cparasitic c=5f
xw_vb vb 0 cparasitic c=3f
* lo and hi loaded as by logic_if's input buffers
clo lo 0 3f
chi hi 0 3f

