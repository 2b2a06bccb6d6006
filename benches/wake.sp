misdet wake-up: power-down released with a carrier on rf, modes 3 and 7 at mid-window amplitude
.include $ROOT/spice/misdet.spice
.param mode=3 amp=155m

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 1k
vhigh high 0 {vdd}
rt0 t0 therm0 1k
rt1 t1 therm1 1k
rt2 t2 therm2 1k
rt3 t3 therm3 1k
rt4 t4 therm4 1k
rt5 t5 therm5 1k
rt6 t6 therm6 1k
vt0 t0 0 {mode > 0 ? vdd : 0}
vt1 t1 0 {mode > 1 ? vdd : 0}
vt2 t2 0 {mode > 2 ? vdd : 0}
vt3 t3 0 {mode > 3 ? vdd : 0}
vt4 t4 0 {mode > 4 ? vdd : 0}
vt5 t5 0 {mode > 5 ? vdd : 0}
vt6 t6 0 {mode > 6 ? vdd : 0}
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 2.4 GHz (1.5 ohm)
bport port 0 v = {amp} * sin(2 * pi * 2.4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

xdut rf out vref_lo vref_hi pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo hi vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 25p 1.6u 0 25p
wrdata wake_mode3.txt v(out)
alterparam mode=7
alterparam amp=275m
reset
tran 25p 1.6u 0 25p
wrdata wake_mode7.txt v(out)
.endc
.end
