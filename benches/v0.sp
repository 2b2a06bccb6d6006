misdet bias points: mode 0 output with no carrier, ladder foot and shared source
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
rt0 0 therm0 1k
rt1 0 therm1 1k
rt2 0 therm2 1k
rt3 0 therm3 1k
rt4 0 therm4 1k
rt5 0 therm5 1k
rt6 0 therm6 1k
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT terminated, no carrier
rport rf 0 50

xdut rf out vref_lo vref_hi pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo hi vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
save v(out) v(xdut.iladder) v(xdut.vsrc) v(xdut.g_rep) v(xdut.vcas) v(xdut.d)
tran 2n 2u
meas tran v0_v avg v(out) from=1.8u to=2u
meas tran foot_v avg v(xdut.iladder) from=1.8u to=2u
meas tran vsrc_v avg v(xdut.vsrc) from=1.8u to=2u
meas tran g_rep_v avg v(xdut.g_rep) from=1.8u to=2u
meas tran vcas_v avg v(xdut.vcas) from=1.8u to=2u
meas tran d_v avg v(xdut.d) from=1.8u to=2u
.endc
.end
