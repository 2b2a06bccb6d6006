misdet slope: mode 3 at 4 GHz, amplitude ramped up and down through the window, and M1's peak inversion
.include $ROOT/spice/misdet.spice
* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pd_b 1k
.param mode=3
.include $ROOT/benches/selects.inc
* THRESHOLDS, TAPS OF A DIVIDER FROM A 1.0 V REFERENCE
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k
* RF PORT: 50 ohm, then 1 nH with Q = 10 at 4 GHz (2.5 ohm)
* 70 to 220 mV and back at 0.75 mV/ns, which covers the mode 3 window at every corner and sample
* (a start at 90 mV missed the 0.3 V crossing at ff_hot with 1.08 V). The measure averages the two
* ramps, which cancels the output's lag only to first order, so the chord errs low. A ramp of 0.75 mV/ns
* over 80 to 220 mV read 1.0% lower than 0.5 mV/ns over 70 to 230 mV at ff_hot (6.98 V/V), 3.2% at tt
* and 4.4% at ss_cold, on the extracted core with Rb of 13 kohm.
* Steps of 40 ps (6 a carrier period) moved the window edges by 0.15 mV from 25 ps at tt, on the
* extracted core drawn before in twelve-finger units (130.16 and 186.76 mV against 130.20 and 186.91).
venv env 0 pwl(0 70m 40n 70m 240n 220m 440n 70m)
bport port 0 v = v(env) * sin(2 * pi * 4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 2.5
xdut rf out vref_lo vref_hi pd pd_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo hi vdd 0 sink sink misdet_path
clo lo 0 3f
chi hi 0 3f
* COPY OF M1 FOR ITS INVERSION COEFFICIENT
* Devices of an extracted core carry no schematic names, so a kit device of M1's size follows M1's gate,
* source and drain voltages, and its current stands for M1's. Keep its size equal to M1's in det_core.
egate g_copy 0 xdut.xcore.gate 0 1
esource s_copy 0 xdut.vsrc 0 1
edrain d_copy 0 xdut.xcore.drain1 0 1
xcopy d_copy g_copy s_copy 0 sg13_lv_nmos w=24u l=0.13u ng=4 m=1
* Specific current of the same size at the same drain bias: IC = 1 where gm nUT / Id = 0.618,
* taken as where gm / Id falls to 0.618 of its weak-inversion maximum.
vgs_spec g_spec 0 0
vds_spec d_spec 0 0.15
xspec d_spec g_spec 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgs_spec 0 0.9 0.002
let id_spec = -i(vds_spec)
let gm_id = deriv(id_spec) / id_spec
let target = 0.618 * vecmax(gm_id)
meas dc ispec find id_spec when gm_id=target cross=last
set ispec_amps = "$&ispec"
save v(out) v(rf) @n.xcopy.nsg13_lv_nmos[ids]
tran 40p 440n 0 40p
wrdata slope.txt v(out) v(rf)
* peak channel current, without the displacement currents of the terminals, until out first reaches 0.8 V
meas tran t_top when v(out)=0.8 cross=1
meas tran id_peak max @n.xcopy.nsg13_lv_nmos[ids] from=40n to=t_top
let ic_peak = id_peak / $ispec_amps
let id_peak_ua = id_peak * 1e6
echo "id_peak_ua = $&id_peak_ua"
echo "ic_peak = $&ic_peak"
.endc
.end
