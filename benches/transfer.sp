misdet transfer: eight modes at 2.4 GHz, amplitude ramped up and down in each
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
vt0 t0_src 0 pwl(0 0 540n 0 541n {vdd})
vt1 t1_src 0 pwl(0 0 1080n 0 1081n {vdd})
vt2 t2_src 0 pwl(0 0 1620n 0 1621n {vdd})
vt3 t3_src 0 pwl(0 0 2160n 0 2161n {vdd})
vt4 t4_src 0 pwl(0 0 2700n 0 2701n {vdd})
vt5 t5_src 0 pwl(0 0 3240n 0 3241n {vdd})
vt6 t6_src 0 pwl(0 0 3780n 0 3781n {vdd})
rt0 t0_src therm0 1k
rt1 t1_src therm1 1k
rt2 t2_src therm2 1k
rt3 t3_src therm3 1k
rt4 t4_src therm4 1k
rt5 t5_src therm5 1k
rt6 t6_src therm6 1k

* THRESHOLDS, TAPS OF A DIVIDER FROM A 1.0 V REFERENCE
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 2.4 GHz (1.5 ohm)
venv env 0 pwl(0 0 100n 0 320n 120m 540n 0 541n 35m 640n 35m 860n 145m 1080n 35m
+ 1081n 65m 1180n 65m 1400n 175m 1620n 65m 1621n 95m 1720n 95m 1940n 205m 2160n 95m
+ 2161n 125m 2260n 125m 2480n 235m 2700n 125m 2701n 155m 2800n 155m 3020n 265m 3240n 155m
+ 3241n 185m 3340n 185m 3560n 295m 3780n 185m 3781n 215m 3880n 215m 4100n 325m 4320n 215m)
bport port 0 v = v(env) * sin(2 * pi * 2.4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

* MODE LABEL FOR THE POST SCRIPT, CONNECTED TO NOTHING
vmode mode 0 pwl(0 0 540n 0 541n 1 1080n 1 1081n 2 1620n 2 1621n 3 2160n 3 2161n 4
+ 2700n 4 2701n 5 3240n 5 3241n 6 3780n 6 3781n 7 4320n 7)

* MACRO, comparators loaded by the controller's input buffers inside
xdut rf out vref_lo vref_hi pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo hi vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(rf) v(mode) v(xdut.iladder)
tran 25p 4320n 0 25p
meas tran foot_mode7_v find v(xdut.iladder) at=4300n
wrdata transfer.txt v(out) v(rf) v(mode)
.endc
.end
