misdet bias points: mode 0 output with no carrier, ladder foot and shared source
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pd_b 1k
.param mode=0
.include $ROOT/benches/selects.inc
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT terminated, no carrier
rport rf 0 50

xdut rf out vref_lo vref_hi pd pd_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo hi vdd 0 sink sink misdet_path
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
* mean step of the seven ladder segments, which sets the spacing of the mode windows
let step_mv = 1000 * (g_rep_v - foot_v) / 7
echo "step_mv = $&step_mv"
.endc
.end
