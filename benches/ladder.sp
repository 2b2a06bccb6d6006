misdet mode ladder: vb steps over the eight taps at the reference's current

* SUPPLY
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k

* LADDER CURRENT
* The reference's currents are PTAT, so the bench scales them with temperature too.
bsource psense 0 i = 2.2e-6 * (temper + 273.15) / 300.15
bsink vdd nsense i = 1.2e-6 * (temper + 273.15) / 300.15
xpsense psense psense vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xpsource g_rep psense vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xnsense nsense nsense 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xnsink iladder nsense 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* REPLICA on the shared source, as in det_core
xreplica g_rep g_rep vsrc 0 sg13_lv_nmos w=24u l=0.13u ng=12 m=1
vsrc vsrc 0 0.19

* TAP SELECTS, one mode every 300 ns from 50 ns, 1 ns edges behind 1 kohm
vsel0 sel0_src 0 pwl(0 {vdd} 350n {vdd} 351n 0)
vselb0 selb0_src 0 pwl(0 0 350n 0 351n {vdd})
rsel0 sel0_src sel0 1k
rselb0 selb0_src sel_b0 1k
vsel1 sel1_src 0 pwl(0 0 350n 0 351n {vdd} 650n {vdd} 651n 0)
vselb1 selb1_src 0 pwl(0 {vdd} 350n {vdd} 351n 0 650n 0 651n {vdd})
rsel1 sel1_src sel1 1k
rselb1 selb1_src sel_b1 1k
vsel2 sel2_src 0 pwl(0 0 650n 0 651n {vdd} 950n {vdd} 951n 0)
vselb2 selb2_src 0 pwl(0 {vdd} 650n {vdd} 651n 0 950n 0 951n {vdd})
rsel2 sel2_src sel2 1k
rselb2 selb2_src sel_b2 1k
vsel3 sel3_src 0 pwl(0 0 950n 0 951n {vdd} 1250n {vdd} 1251n 0)
vselb3 selb3_src 0 pwl(0 {vdd} 950n {vdd} 951n 0 1250n 0 1251n {vdd})
rsel3 sel3_src sel3 1k
rselb3 selb3_src sel_b3 1k
vsel4 sel4_src 0 pwl(0 0 1250n 0 1251n {vdd} 1550n {vdd} 1551n 0)
vselb4 selb4_src 0 pwl(0 {vdd} 1250n {vdd} 1251n 0 1550n 0 1551n {vdd})
rsel4 sel4_src sel4 1k
rselb4 selb4_src sel_b4 1k
vsel5 sel5_src 0 pwl(0 0 1550n 0 1551n {vdd} 1850n {vdd} 1851n 0)
vselb5 selb5_src 0 pwl(0 {vdd} 1550n {vdd} 1551n 0 1850n 0 1851n {vdd})
rsel5 sel5_src sel5 1k
rselb5 selb5_src sel_b5 1k
vsel6 sel6_src 0 pwl(0 0 1850n 0 1851n {vdd} 2150n {vdd} 2151n 0)
vselb6 selb6_src 0 pwl(0 {vdd} 1850n {vdd} 1851n 0 2150n 0 2151n {vdd})
rsel6 sel6_src sel6 1k
rselb6 selb6_src sel_b6 1k
vsel7 sel7_src 0 pwl(0 0 2150n 0 2151n {vdd})
vselb7 selb7_src 0 pwl(0 {vdd} 2150n {vdd} 2151n 0)
rsel7 sel7_src sel7 1k
rselb7 selb7_src sel_b7 1k

* LADDER, with Rb's wire on vb
xladder vdd g_rep iladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 pd vb 0 mode_ladder
cvb vb 0 3f

.control
set num_threads=1
save v(vb) v(iladder)
tran 1n 2450n
meas tran vb0 avg v(vb) from=250n to=340n
meas tran vb1 avg v(vb) from=550n to=640n
meas tran vb2 avg v(vb) from=850n to=940n
meas tran vb3 avg v(vb) from=1150n to=1240n
meas tran vb4 avg v(vb) from=1450n to=1540n
meas tran vb5 avg v(vb) from=1750n to=1840n
meas tran vb6 avg v(vb) from=2050n to=2140n
meas tran vb7 avg v(vb) from=2350n to=2440n
meas tran foot avg v(iladder) from=2350n to=2440n
let steps = vector(7)
let steps[0] = 1000 * (vb0 - vb1)
let steps[1] = 1000 * (vb1 - vb2)
let steps[2] = 1000 * (vb2 - vb3)
let steps[3] = 1000 * (vb3 - vb4)
let steps[4] = 1000 * (vb4 - vb5)
let steps[5] = 1000 * (vb5 - vb6)
let steps[6] = 1000 * (vb6 - vb7)
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let step_mean_mv = mean(steps)
let step_spread_pct = 100 * (step_max_mv - step_min_mv) / step_mean_mv
let foot_v = foot
let step1_mv = steps[0]
echo "step1_mv = $&step1_mv"
let step2_mv = steps[1]
echo "step2_mv = $&step2_mv"
let step3_mv = steps[2]
echo "step3_mv = $&step3_mv"
let step4_mv = steps[3]
echo "step4_mv = $&step4_mv"
let step5_mv = steps[4]
echo "step5_mv = $&step5_mv"
let step6_mv = steps[5]
echo "step6_mv = $&step6_mv"
let step7_mv = steps[6]
echo "step7_mv = $&step7_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_mean_mv = $&step_mean_mv"
echo "step_spread_pct = $&step_spread_pct"
echo "foot_v = $&foot_v"
.endc
.end
