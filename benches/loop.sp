misdet loop: whole macro with the controller under d_cosim, a wake into a search, a 250 mV step, then a power-down held at 250 mV
.include $ROOT/spice/misdet.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* 4 MHz with 2 ns edges behind 1 kohm, squared by an inverter. The source is
* inverted, so clk rises at 100 ns and every 250 ns after.
vclk clk_src 0 pulse({vdd} 0 100n 2n 2n 123n 250n)
rclk clk_src clk_gate 1k
xclkp clk clk_gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xclkn clk clk_gate 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcwclk clk 0 cparasitic C=5f

* RESET AND POWER-DOWN
vrst rst_src 0 pwl(0 0 50n 0 52n {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 {vdd} 150n {vdd} 152n 0 5450n 0 5452n {vdd} 5650n {vdd} 5652n 0)
rpd pd_src pd 1k

* THRESHOLDS, TAPS OF A DIVIDER FROM A 1.0 V REFERENCE
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 2.4 GHz (1.5 ohm)
* 150 mV from the start, so the first wake needs a search from mode 0. Each search gets the eight
* decisions that the specification allows: the step to 250 mV comes eight decisions after the first,
* and the second power-down, with 250 mV held, eight decisions after the step.
venv env 0 pwl(0 150m 3450n 150m 3452n 250m)
bport port 0 v = v(env) * sin(2 * pi * 2.4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

* MACRO
xdut rf out vref_lo vref_hi pd rst_n clk lo hi clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 vdd_ctrl vdd 0 misdet

* CONTROLLER'S SUPPLY LOAD
* The controller under d_cosim draws nothing, so vdd_ctrl carries a resistor for its cells.
rctrl vdd_ctrl 0 100k

* CONTROLLER
* One threshold at half supply: a band between in_low and in_high reads as
* unknown on every edge, and Icarus takes 0-x-1 as two rising edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/misdet_ctrl_cosim.vvp"]
ain [clk_ctrl sleep lo hi mode_kept2 mode_kept1 mode_kept0]
+ [clk_d sleep_d lo_d hi_d kept2_d kept1_d kept0_d] to_logic
actrl [clk_d sleep_d lo_d hi_d kept2_d kept1_d kept0_d]
+ [mode2_d mode1_d mode0_d ready_d valid_d over_d under_d] ctrl_model
aout [mode2_d mode1_d mode0_d ready_d] [mode2_a mode1_a mode0_a ready_a] to_analog
rmode2 mode2_a mode2 1k
rmode1 mode1_a mode1 1k
rmode0 mode0_a mode0 1k
rready ready_a ready 1k

* observation only, these bridges drive nothing
aobserve [valid_d over_d under_d] [valid over under] to_analog

* Sparse 1.3 spent 258 s of 357 factoring the matrix over the first microsecond at ss_cold, KLU
* 6 s of 147 over two; at tt the decisions with KLU were those without.
.options klu

.control
set num_threads=1
* The bridges and the controller are XSPICE 'A' devices, for which ngspice drops trtol to 1 and the
* carrier then takes 25 ps steps. With xtrtol 50 and 100 ps steps the decisions at tt and ff_hot were
* those of xtrtol 20 and 80 ps, in half the time.
set xtrtol=50
set wr_singlescale
set wr_vecnames
save v(clk) v(valid) v(mode2) v(mode1) v(mode0) v(out) v(pd) v(xdut.sel4)
tran 100p 7250n 0 100p
let mode_v = 4 * (v(mode2) gt 0.6) + 2 * (v(mode1) gt 0.6) + (v(mode0) gt 0.6)
meas tran mode_wake find mode_v at=3440n
meas tran mode_high find mode_v at=5440n
meas tran mode_held find mode_v at=5640n
meas tran mode_end find mode_v at=7240n
* the first move of the wake search is from mode 0 to 4
meas tran move_at when v(mode2) = 0.6 rise=1
meas tran tap_at when v(xdut.sel4) = 0.6 rise=1
let tap_delay_ns = (tap_at - move_at) * 1e9
echo "tap_delay_ns = $&tap_delay_ns"
wrdata loop.txt v(clk) v(valid) mode_v v(out)
.endc
.end
