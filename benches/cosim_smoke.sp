misdet controller under d_cosim with logic_if, smoke run

* SUPPLIES
* logic_if has its own source so that its power-down current can be read.
vsup vdd 0 {vdd}
vif vdd_if 0 {vdd}

* CLOCK
* 4 MHz with 2 ns edges behind 1 kohm, squared by a kit inverter. The source
* is inverted, so clk rises at 100 ns and every 250 ns after.
vclk clk_src 0 pulse({vdd} 0 100n 2n 2n 123n 250n)
rclk clk_src clk_gate 1k
xclkp clk clk_gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xclkn clk clk_gate 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcwclk clk 0 cparasitic C=5f

* RESET AND POWER-DOWN
vrst rst_src 0 pwl(0 0 300n 0 302n {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 0 4.5u 0 4.502u {vdd} 5.5u {vdd} 5.502u 0)
rpd pd_src pd_pin 1k

* COMPARATOR STAND-IN
* hi until the controller reaches mode 7, then lo for two decisions, both low
* in power-down as the comparators are.
vhi hi_src 0 pwl(0 {vdd} 2.8u {vdd} 2.802u 0)
rhi hi_src hi_in 10k
vlo lo_src 0 pwl(0 0 3.3u 0 3.302u {vdd} 3.8u {vdd} 3.802u 0)
rlo lo_src lo_in 10k

* INTERFACE
xif vdd_if 0 pd_pin pd pd_b therm_in0 therm_in1 therm_in2 therm_in3 therm_in4 therm_in5 therm_in6
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo_in hi_in lo hi logic_if

* CONTROLLER
* The first node of each vector is the most significant bit of the wrapper's
* port vector.
* One threshold at half supply. A band between in_low and in_high reads as
* unknown during every edge, and Icarus takes 0-x-1 as two rising edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/misdet_ctrl_cosim.vvp"]

ain [clk rst_n pd_pin lo hi] [clk_d rst_n_d pd_d lo_d hi_d] to_logic
actrl [clk_d rst_n_d pd_d lo_d hi_d]
+ [mode2_d mode1_d mode0_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d valid_d over_d under_d]
+ ctrl_model
atherm [therm0_d therm1_d therm2_d therm3_d therm4_d therm5_d therm6_d]
+ [therm_in0 therm_in1 therm_in2 therm_in3 therm_in4 therm_in5 therm_in6] to_analog

* observation only, these bridges drive nothing
aobserve [mode2_d mode1_d mode0_d valid_d over_d]
+ [mode2 mode1 mode0 valid over] to_analog

.control
set num_threads=1
save v(mode2) v(mode1) v(mode0) v(valid) v(over) v(vdd) i(vif)
tran 1n 8u

* MODE AND FLAGS
let half = v(vdd)[0] / 2
let mode_v = 4 * (v(mode2) gt half) + 2 * (v(mode1) gt half) + (v(mode0) gt half)
meas tran mode_top find mode_v at=3.05u
meas tran over_top find v(over) at=3.05u
meas tran mode_search find mode_v at=3.7u
meas tran mode_held find mode_v at=5.4u
meas tran valid_held find v(valid) at=5.4u
meas tran valid_blank find v(valid) at=7.3u
meas tran mode_end find mode_v at=7.95u
meas tran valid_end find v(valid) at=7.95u
let over_at_top = over_top gt half
let valid_in_pd = valid_held gt half
let valid_in_blanking = valid_blank gt half
let valid_final = valid_end gt half
let mode_final = mode_end
echo mode_top = $&mode_top
echo over_at_top = $&over_at_top
echo mode_search = $&mode_search
echo mode_held = $&mode_held
echo valid_in_pd = $&valid_in_pd
echo valid_in_blanking = $&valid_in_blanking
echo mode_final = $&mode_final
echo valid_final = $&valid_final

* POWER-DOWN CURRENT OF LOGIC_IF
meas tran if_pd_a avg i(vif) from=5.0u to=5.4u
let if_pd_na = -if_pd_a * 1e9
echo if_pd_na = $&if_pd_na
.endc
.end
