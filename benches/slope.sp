misdet slope: mode 3 at 4 GHz, amplitude ramped up and down through the window
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
vhigh high 0 {vdd}
rt0 high therm0 1k
rt1 high therm1 1k
rt2 high therm2 1k
rt3 0 therm3 1k
rt4 0 therm4 1k
rt5 0 therm5 1k
rt6 0 therm6 1k

* THRESHOLDS, TAPS OF A DIVIDER FROM A 1.0 V REFERENCE
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 4 GHz (2.5 ohm)
venv env 0 pwl(0 80m 100n 80m 460n 260m 820n 80m)
bport port 0 v = v(env) * sin(2 * pi * 4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 2.5

xdut rf out vref_lo vref_hi pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo hi vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(rf)
tran 15p 820n 0 15p
wrdata slope.txt v(out) v(rf)
.endc
.end
