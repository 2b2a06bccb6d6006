misdet bias points: mode 0 output with no carrier, ladder foot and shared source
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
.param mode=0
.include $ROOT/benches/controls.inc
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT terminated, no carrier
rport rf 0 50

xdut rf out vref_lo vref_hi pd rst_n clk lo hi clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 vdd_ctrl vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

* KLU: with logic_if in the macro, Sparse 1.3 can factor this matrix for minutes at ss_cold.
.options klu

.control
set num_threads=1
save v(out) v(xdut.xpath.iladder) v(xdut.xpath.vsrc) v(xdut.xpath.g_rep) v(xdut.xpath.vcas) v(xdut.xpath.d)
tran 2n 2u
meas tran v0_v avg v(out) from=1.8u to=2u
meas tran foot_v avg v(xdut.xpath.iladder) from=1.8u to=2u
meas tran vsrc_v avg v(xdut.xpath.vsrc) from=1.8u to=2u
meas tran g_rep_v avg v(xdut.xpath.g_rep) from=1.8u to=2u
meas tran vcas_v avg v(xdut.xpath.vcas) from=1.8u to=2u
meas tran d_v avg v(xdut.xpath.d) from=1.8u to=2u
* mean step of the seven ladder segments, which sets the spacing of the mode windows
let step_mv = 1000 * (g_rep_v - foot_v) / 7
echo "step_mv = $&step_mv"
.endc
.end
