misdet supply, analog path and logic_if: active in the kept mode, then power-down, with the carrier given by the parameters
.include $ROOT/spice/misdet.spice

* The two parts of the macro sit on their own sources at the same voltage, so each current is read
* alone; vdd_ctrl carries no cells here.
.param kept=3 amp_active=0.155 amp_pd=0.4 step_max=60p
.csparam step_max={step_max}

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vdrv drv 0 {vdd}

* CLOCK
* 4 MHz with 2 ns edges behind 1 kohm, squared by an inverter on the drivers' supply; clk is low
* until 100 ns, so the keeper takes the driven mode before the first edge.
vclk clk_src 0 pulse({vdd} 0 100n 2n 2n 123n 250n)
rclk clk_src clk_gate 1k
xclkp clk clk_gate drv drv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xclkn clk clk_gate 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcwclk clk 0 cparasitic C=5f

* CONTROLS
* rst_n clears the keeper, then the mode and ready are driven as the controller drives them.
vrst rst_src 0 pwl(0 0 20n 0 22n {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 0 250n 0 251n {vdd})
rpd pd_src pd 1k
vmode2 mode2_src 0 {vdd * floor(kept / 4)}
vmode1 mode1_src 0 {vdd * (floor(kept / 2) - 2 * floor(kept / 4))}
vmode0 mode0_src 0 {vdd * (kept - 2 * floor(kept / 2))}
vready ready_src 0 {vdd}
rmode2 mode2_src mode2 1k
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k
rready ready_src ready 1k
cmode2 mode2 0 5f
cmode1 mode1 0 5f
cmode0 mode0 0 5f
cready ready 0 5f

* THRESHOLDS
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 2.4 GHz (1.5 ohm)
venv env 0 pwl(0 {amp_active} 250n {amp_active} 270n {amp_pd})
bport port 0 v = v(env) * sin(2 * pi * 2.4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

* MACRO, AS ITS TWO PARTS
xlogic vdd_logic 0 vdd_ctrl pd rst_n clk clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 pd_i pd_b_i sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo_comp hi_comp lo hi logic_if
xpath rf out vref_lo vref_hi pd_i pd_b_i sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo_comp hi_comp vdd 0 sink_drive sink_drive misdet_path
clo lo 0 3f
chi hi 0 3f
cclk_ctrl clk_ctrl 0 10f
csleep sleep 0 10f

.control
set num_threads=1
save i(vdd) i(vlogic) v(vdd) v(mode_kept2) v(mode_kept1) v(mode_kept0)
tran 60p 1000n 0 $&step_max
meas tran iactive avg i(vdd) from=150n to=250n
meas tran ilogic_active avg i(vlogic) from=150n to=250n
meas tran vsupply find v(vdd) at=200n
meas tran ipath avg i(vdd) from=800n to=1000n
meas tran ilogic avg i(vlogic) from=800n to=1000n
meas tran kept2 find v(mode_kept2) at=900n
meas tran kept1 find v(mode_kept1) at=900n
meas tran kept0 find v(mode_kept0) at=900n
let active_path_uw = -iactive * vsupply * 1e6
let active_logic_uw = -ilogic_active * vsupply * 1e6
let path_na = -ipath * 1e9
let logic_na = -ilogic * 1e9
let kept_read = 4 * (kept2 gt 0.5 * vsupply) + 2 * (kept1 gt 0.5 * vsupply) + (kept0 gt 0.5 * vsupply)
echo "active_path_uw = $&active_path_uw"
echo "active_logic_uw = $&active_logic_uw"
echo "path_na = $&path_na"
echo "logic_na = $&logic_na"
echo "kept_read = $&kept_read"
.endc
.end
