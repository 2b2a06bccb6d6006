misdet input impedance, 2 to 6 GHz, mode 3 bias
.include $ROOT/spice/misdet.spice

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
.param mode=3
.include $ROOT/benches/controls.inc
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 4 GHz (2.5 ohm)
vport port 0 dc 0 ac 1
rport port p1 50
lser p1 p2 1n
rser p2 rf 2.5

xdut rf out vref_lo vref_hi pd rst_n clk lo hi clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 vdd_ctrl vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

* KLU: with logic_if in the macro, Sparse 1.3 factored this matrix for minutes at ss_cold.
.options klu

.control
set num_threads=1
ac lin 41 2e9 6e9
let zin = v(rf) / ((v(p2) - v(rf)) / 2.5)
let zmag = mag(zin)
let cin = imag(1 / zin) / (2 * pi * real(frequency))
let zmin = vecmin(zmag)
let cmax = vecmax(real(cin)) * 1e15
let cmin = vecmin(real(cin)) * 1e15
echo "zmin_ohm = $&zmin"
echo "cin_ff = $&cmax"
echo "cin_least_ff = $&cmin"
.endc
.end
