misdet supply: active in mode 3 at mid-window amplitude, then power-down with 400 mV on rf
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 0 250n 0 251n {vdd})
rpd pd_src pd 1k
vhigh high 0 {vdd}
rt0 high therm0 1k
rt1 high therm1 1k
rt2 high therm2 1k
rt3 0 therm3 1k
rt4 0 therm4 1k
rt5 0 therm5 1k
rt6 0 therm6 1k
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 2.4 GHz (1.5 ohm); 155 mV active, 400 mV in power-down
venv env 0 pwl(0 155m 250n 155m 270n 400m)
bport port 0 v = v(env) * sin(2 * pi * 2.4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

xdut rf out vref_lo vref_hi pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo hi vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
save i(vdd) v(out) v(vdd)
tran 60p 1000n 0 60p
meas tran iactive avg i(vdd) from=150n to=250n
meas tran ipd avg i(vdd) from=800n to=1000n
meas tran out_active avg v(out) from=150n to=250n
meas tran out_pd avg v(out) from=800n to=1000n
meas tran vsupply find v(vdd) at=200n
let active_uw = -iactive * vsupply * 1e6
let pd_na = -ipd * 1e9
echo "active_uw = $&active_uw"
echo "pd_na = $&pd_na"
.endc
.end
