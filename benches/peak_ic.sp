misdet detector inversion coefficient at the peak of the carrier, mode 3 at 4 GHz, up to 0.8 V output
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
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 4 GHz (2.5 ohm)
venv env 0 pwl(0 80m 100n 80m 500n 280m)
bport port 0 v = v(env) * sin(2 * pi * 4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 2.5

xdut rf out vref_lo vref_hi pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo hi vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

* SPECIFIC CURRENT OF M1
* A copy of M1 at the same drain bias: IC = 1 where gm nUT / Id = 0.618, taken as where
* gm / Id falls to 0.618 of its weak-inversion maximum.
vgs_copy g_copy 0 0
vds_copy d_copy 0 0.15
xcopy d_copy g_copy 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 m=1

.control
set num_threads=1
dc vgs_copy 0 0.9 0.002
let id_copy = -i(vds_copy)
let gm_id = deriv(id_copy) / id_copy
let gm_id_max = vecmax(gm_id)
let target = 0.618 * gm_id_max
meas dc ispec find id_copy when gm_id=target cross=last
set ispec_amps = "$&ispec"
save v(out) @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
tran 15p 500n 0 15p
meas tran t_top when v(out)=0.8 cross=1
meas tran id_peak max @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] from=100n to=t_top
let ic_peak = id_peak / $ispec_amps
let ispec_ua = $ispec_amps * 1e6
let id_peak_ua = id_peak * 1e6
echo "ispec_ua = $&ispec_ua"
echo "id_peak_ua = $&id_peak_ua"
echo "ic_peak = $&ic_peak"
.endc
.end
