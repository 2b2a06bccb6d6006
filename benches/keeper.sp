misdet keeper: pd edges across the clock period and near its edges, pd pulses, rst_n pulses and a power-up, no carrier
.include $ROOT/spice/misdet.spice

* SUPPLIES
* vdd comes up with rst_n low. The bench's own drivers run from vdrv.
vdd vdd 0 pwl(0 0 200n {vdd})
vdrv drv 0 {vdd}

* CLOCK
* 4 MHz with 2 ns edges behind 1 kohm, squared by an inverter; clk rises at e(n) and falls at e(n) + 125 ns.
.func e(n) {101n + 250n * n}
vclk clk_src 0 pulse({vdd} 0 100n 2n 2n 123n 250n)
rclk clk_src clk_gate 1k
xclkp clk clk_gate drv drv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xclkn clk clk_gate 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcwclk clk 0 cparasitic C=5f

* EVENTS
* rst_n rises 100 ns after e(1), so the first decision comes at e(7). After each release the controller
* loads the kept mode and decides at the sixth edge after it, e(n); the case's event comes at an offset
* from that edge, where the decision moves the mode up or down. A pd event lasts until 10 ns after
* e(n + 2). Events in the low phase after a move keep the new mode and step the kept mode through 1 to
* 7; events just before the falling edge or in the high phase keep the mode before the move.
* case  first decision and event    event                     search
*  1  e(7) + 150 ns           pd until e(9) + 10 ns     up
*  2  e(15) - 2 ns            pd until e(17) + 10 ns    up
*  3  e(23) + 150 ns          pd until e(25) + 10 ns    up
*  4  e(31) - 1 ns            pd until e(33) + 10 ns    up
*  5  e(39) + 175 ns          pd until e(41) + 10 ns    up
*  6  e(47) - 0.5 ns          pd until e(49) + 10 ns    down
*  7  e(55) + 160 ns          pd until e(57) + 10 ns    down
*  8  e(63) + 0 ns            pd until e(65) + 10 ns    down
*  9  e(71) + 200 ns          pd until e(73) + 10 ns    down
* 10  e(79) + 0.5 ns          pd until e(81) + 10 ns    up
* 11  e(87) + 140 ns          pd until e(89) + 10 ns    up
* 12  e(95) + 1 ns            pd until e(97) + 10 ns    up
* 13  e(103) + 220 ns         pd until e(105) + 10 ns   up
* 14  e(111) + 2 ns           pd until e(113) + 10 ns   down
* 15  e(119) + 135 ns         pd until e(121) + 10 ns   down
* 16  e(127) + 30 ns          pd until e(129) + 10 ns   up
* 17  e(135) + 180 ns         pd until e(137) + 10 ns   up
* 18  e(143) + 60 ns          pd until e(145) + 10 ns   down
* 19  e(151) + 90 ns          pd until e(153) + 10 ns   down
* 20  e(159) + 123 ns         pd until e(161) + 10 ns   down
* 21  e(167) + 124 ns         pd until e(169) + 10 ns   down
* 22  e(175) + 125 ns         pd until e(177) + 10 ns   down
* 23  e(183) + 125.5 ns       pd until e(185) + 10 ns   up
* 24  e(191) + 126 ns         pd until e(193) + 10 ns   down
* 25  e(199) + 127 ns         pd until e(201) + 10 ns   up
* 26  e(207) + 0.5 ns         pd pulse of 0.5 ns        up
* 27  e(213) + 150 ns         pd pulse of 1 ns          down
* 28  e(219) - 0.5 ns         pd pulse of 2 ns          up
* 29  e(224) + 126 ns         pd pulse of 5 ns          down
* 30  e(230) + 40 ns          rst_n pulse of 20 ns      up
* 31  e(236) + 170 ns         rst_n pulse of 20 ns      down
* 32  e(242) + 100 ns         pd until e(244) + 10 ns   up
vpd pd_src 0 pwl(0 0
+ {e(7)+150n} 0 {e(7)+151n} {vdd} {e(9)+10n} {vdd} {e(9)+11n} 0
+ {e(15)-2n} 0 {e(15)-1n} {vdd} {e(17)+10n} {vdd} {e(17)+11n} 0
+ {e(23)+150n} 0 {e(23)+151n} {vdd} {e(25)+10n} {vdd} {e(25)+11n} 0
+ {e(31)-1n} 0 {e(31)} {vdd} {e(33)+10n} {vdd} {e(33)+11n} 0
+ {e(39)+175n} 0 {e(39)+176n} {vdd} {e(41)+10n} {vdd} {e(41)+11n} 0
+ {e(47)-0.5n} 0 {e(47)+0.5n} {vdd} {e(49)+10n} {vdd} {e(49)+11n} 0
+ {e(55)+160n} 0 {e(55)+161n} {vdd} {e(57)+10n} {vdd} {e(57)+11n} 0
+ {e(63)} 0 {e(63)+1n} {vdd} {e(65)+10n} {vdd} {e(65)+11n} 0
+ {e(71)+200n} 0 {e(71)+201n} {vdd} {e(73)+10n} {vdd} {e(73)+11n} 0
+ {e(79)+0.5n} 0 {e(79)+1.5n} {vdd} {e(81)+10n} {vdd} {e(81)+11n} 0
+ {e(87)+140n} 0 {e(87)+141n} {vdd} {e(89)+10n} {vdd} {e(89)+11n} 0
+ {e(95)+1n} 0 {e(95)+2n} {vdd} {e(97)+10n} {vdd} {e(97)+11n} 0
+ {e(103)+220n} 0 {e(103)+221n} {vdd} {e(105)+10n} {vdd} {e(105)+11n} 0
+ {e(111)+2n} 0 {e(111)+3n} {vdd} {e(113)+10n} {vdd} {e(113)+11n} 0
+ {e(119)+135n} 0 {e(119)+136n} {vdd} {e(121)+10n} {vdd} {e(121)+11n} 0
+ {e(127)+30n} 0 {e(127)+31n} {vdd} {e(129)+10n} {vdd} {e(129)+11n} 0
+ {e(135)+180n} 0 {e(135)+181n} {vdd} {e(137)+10n} {vdd} {e(137)+11n} 0
+ {e(143)+60n} 0 {e(143)+61n} {vdd} {e(145)+10n} {vdd} {e(145)+11n} 0
+ {e(151)+90n} 0 {e(151)+91n} {vdd} {e(153)+10n} {vdd} {e(153)+11n} 0
+ {e(159)+123n} 0 {e(159)+124n} {vdd} {e(161)+10n} {vdd} {e(161)+11n} 0
+ {e(167)+124n} 0 {e(167)+125n} {vdd} {e(169)+10n} {vdd} {e(169)+11n} 0
+ {e(175)+125n} 0 {e(175)+126n} {vdd} {e(177)+10n} {vdd} {e(177)+11n} 0
+ {e(183)+125.5n} 0 {e(183)+126.5n} {vdd} {e(185)+10n} {vdd} {e(185)+11n} 0
+ {e(191)+126n} 0 {e(191)+127n} {vdd} {e(193)+10n} {vdd} {e(193)+11n} 0
+ {e(199)+127n} 0 {e(199)+128n} {vdd} {e(201)+10n} {vdd} {e(201)+11n} 0
+ {e(207)+0.5n} 0 {e(207)+0.666667n} {vdd} {e(207)+1n} {vdd} {e(207)+1.16667n} 0
+ {e(213)+150n} 0 {e(213)+150.2n} {vdd} {e(213)+151n} {vdd} {e(213)+151.2n} 0
+ {e(219)-0.5n} 0 {e(219)-0.3n} {vdd} {e(219)+1.5n} {vdd} {e(219)+1.7n} 0
+ {e(224)+126n} 0 {e(224)+126.2n} {vdd} {e(224)+131n} {vdd} {e(224)+131.2n} 0
+ {e(242)+100n} 0 {e(242)+101n} {vdd} {e(244)+10n} {vdd} {e(244)+11n} 0
)
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 0 {e(1)+100n} 0 {e(1)+102n} {vdd}
+ {e(230)+40n} {vdd} {e(230)+41n} 0 {e(230)+60n} 0 {e(230)+61n} {vdd}
+ {e(236)+170n} {vdd} {e(236)+171n} 0 {e(236)+190n} 0 {e(236)+191n} {vdd}
)
rrst rst_src rst_n 1k

* SEARCH DIRECTION
* hi alone drives the search up and lo alone down, as the comparators would for an amplitude above or
* below every window. Each change comes in the low phase two periods ahead of the case's first
* decision, after the case before it has ended.
vup up_src 0 pwl(0 {vdd}
+ {e(45)+200n} {vdd} {e(45)+201n} 0
+ {e(77)+200n} 0 {e(77)+201n} {vdd}
+ {e(109)+200n} {vdd} {e(109)+201n} 0
+ {e(125)+200n} 0 {e(125)+201n} {vdd}
+ {e(141)+200n} {vdd} {e(141)+201n} 0
+ {e(181)+200n} 0 {e(181)+201n} {vdd}
+ {e(189)+200n} {vdd} {e(189)+201n} 0
+ {e(197)+200n} 0 {e(197)+201n} {vdd}
+ {e(211)+200n} {vdd} {e(211)+201n} 0
+ {e(217)+200n} 0 {e(217)+201n} {vdd}
+ {e(222)+200n} {vdd} {e(222)+201n} 0
+ {e(228)+200n} 0 {e(228)+201n} {vdd}
+ {e(234)+200n} {vdd} {e(234)+201n} 0
+ {e(240)+200n} 0 {e(240)+201n} {vdd}
)
rup up_src hi_ctrl 1k
bdown down_src 0 v = {vdd} - v(up_src)
rdown down_src lo_ctrl 1k
clo_ctrl lo_ctrl 0 5f
chi_ctrl hi_ctrl 0 5f

* RF PORT, NO CARRIER
rport rf 0 50

* THRESHOLDS
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* MACRO
xdut rf out vref_lo vref_hi pd rst_n clk lo hi clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 vdd_ctrl vdd 0 misdet
clo lo 0 3f
chi hi 0 3f

* CONTROLLER'S SUPPLY LOAD
* The controller under d_cosim draws nothing, so vdd_ctrl carries a resistor for its cells.
rctrl vdd_ctrl 0 100k

* CONTROLLER
* Bridges of 0.1 ns, so the order of the keeper's closing and a mode change rests on logic_if.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/misdet_ctrl_cosim.vvp"]
ain [clk_ctrl sleep lo_ctrl hi_ctrl mode_kept2 mode_kept1 mode_kept0]
+ [clk_d sleep_d lo_d hi_d kept2_d kept1_d kept0_d] to_logic
actrl [clk_d sleep_d lo_d hi_d kept2_d kept1_d kept0_d]
+ [mode2_d mode1_d mode0_d ready_d valid_d over_d under_d] ctrl_model
aout [mode2_d mode1_d mode0_d ready_d] [mode2_a mode1_a mode0_a ready_a] to_analog
rmode2 mode2_a mode2 1k
rmode1 mode1_a mode1 1k
rmode0 mode0_a mode0 1k
rready ready_a ready 1k

* WIRE LOADS OF THE CONTROL NETS
cw_pd pd 0 10f
cw_rst rst_n 0 10f
cw_gate clk_gate 0 10f
cw_mode2 mode2 0 10f
cw_mode1 mode1 0 10f
cw_mode0 mode0 0 10f
cw_ready ready 0 10f

* KLU factors this matrix about forty times faster than Sparse 1.3 (ss_cold, 5 us: 57 s against 19 s
* in all). With the corner's reltol of 1e-3, or steps of up to 5 ns, the run stopped at some corner with a
* step too small at a mode change or a release, at different times for different settings.
.options klu reltol=1e-4

.control
set num_threads=1
set xtrtol=50
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(rst_n) v(mode2) v(mode1) v(mode0) v(ready) v(mode_kept2) v(mode_kept1) v(mode_kept0)
+ v(xdut.xlogic.en) v(clk_ctrl) v(sleep) v(vdd_ctrl) v(vdd)
tran 100p 62601n 0 2n
wrdata keeper.txt v(clk) v(pd) v(rst_n) v(mode2) v(mode1) v(mode0) v(ready) v(mode_kept2) v(mode_kept1)
+ v(mode_kept0) v(xdut.xlogic.en) v(clk_ctrl) v(sleep) v(vdd_ctrl) v(vdd)
.endc
.end
