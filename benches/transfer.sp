misdet transfer: eight modes at 2.4 GHz, amplitude ramped up and down in each
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pd_b 1k
* TAP SELECTS, one mode every 480 ns, through 1 kohm as logic_if drives them
vsel0 sel0_src 0 pwl(0 {vdd} 480n {vdd} 481n 0)
vsel1 sel1_src 0 pwl(0 0 480n 0 481n {vdd} 960n {vdd} 961n 0)
vsel2 sel2_src 0 pwl(0 0 960n 0 961n {vdd} 1440n {vdd} 1441n 0)
vsel3 sel3_src 0 pwl(0 0 1440n 0 1441n {vdd} 1920n {vdd} 1921n 0)
vsel4 sel4_src 0 pwl(0 0 1920n 0 1921n {vdd} 2400n {vdd} 2401n 0)
vsel5 sel5_src 0 pwl(0 0 2400n 0 2401n {vdd} 2880n {vdd} 2881n 0)
vsel6 sel6_src 0 pwl(0 0 2880n 0 2881n {vdd} 3360n {vdd} 3361n 0)
vsel7 sel7_src 0 pwl(0 0 3360n 0 3361n {vdd})
vselb0 selb0_src 0 pwl(0 0 480n 0 481n {vdd})
vselb1 selb1_src 0 pwl(0 {vdd} 480n {vdd} 481n 0 960n 0 961n {vdd})
vselb2 selb2_src 0 pwl(0 {vdd} 960n {vdd} 961n 0 1440n 0 1441n {vdd})
vselb3 selb3_src 0 pwl(0 {vdd} 1440n {vdd} 1441n 0 1920n 0 1921n {vdd})
vselb4 selb4_src 0 pwl(0 {vdd} 1920n {vdd} 1921n 0 2400n 0 2401n {vdd})
vselb5 selb5_src 0 pwl(0 {vdd} 2400n {vdd} 2401n 0 2880n 0 2881n {vdd})
vselb6 selb6_src 0 pwl(0 {vdd} 2880n {vdd} 2881n 0 3360n 0 3361n {vdd})
vselb7 selb7_src 0 pwl(0 {vdd} 3360n {vdd} 3361n 0)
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
* Each mode holds 60 ns at the foot of its ramp, then rises and falls over 210 ns each way.
venv env 0 pwl(0n 0m 60n 0m 270n 140m 480n 0m 481n 0m 540n 0m 750n 169m 960n 0m 961n 23m 1020n 23m
+ 1230n 198m 1440n 23m 1441n 52m 1500n 52m 1710n 227m 1920n 52m 1921n 81m 1980n 81m 2190n 256m 2400n
+ 81m 2401n 110m 2460n 110m 2670n 285m 2880n 110m 2881n 139m 2940n 139m 3150n 314m 3360n 139m 3361n
+ 168m 3420n 168m 3630n 343m 3840n 168m)
bport port 0 v = v(env) * sin(2 * pi * 2.4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

* MODE LABEL FOR THE POST SCRIPT, CONNECTED TO NOTHING
vmode mode 0 pwl(0 0 480n 0 481n 1 960n 1 961n 2 1440n 2 1441n 3 1920n 3 1921n 4 2400n 4 2401n 5
+ 2880n 5 2881n 6 3360n 6 3361n 7 3840n 7)

* DETECTOR PATH AND COMPARATORS, lo and hi loaded as by logic_if's input buffers
xdut rf out vref_lo vref_hi pd pd_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo hi vdd 0 sink sink misdet_path
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(rf) v(mode) v(xdut.iladder)
* Steps of 40 ps moved the window edges by 0.9 mV at most from 30 ps at tt (50 ps moved them by 2.2 mV).
tran 40p 3840n 0 40p
meas tran foot_mode7_v find v(xdut.iladder) at=3820n
wrdata transfer.txt v(out) v(rf) v(mode)
.endc
.end
