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
* the next rising edge, or the one after it for an event late in the period, so pd stays high for
* 160 ns or more. Events in the low phase after a move keep the new mode and step the kept mode
* through 1 to 7; events just before the falling edge or in the high phase keep the mode before the
* move.
* case  first decision and event    event                     search
*  1  e(7) + 150 ns           pd until e(9) + 10 ns     up
*  2  e(15) - 2 ns            pd until e(16) + 10 ns    up
*  3  e(22) + 150 ns          pd until e(24) + 10 ns    up
*  4  e(30) + 175 ns          pd until e(32) + 10 ns    up
*  5  e(38) - 0.5 ns          pd until e(39) + 10 ns    down
*  6  e(45) + 160 ns          pd until e(47) + 10 ns    down
*  7  e(53) + 0 ns            pd until e(54) + 10 ns    down
*  8  e(60) + 200 ns          pd until e(62) + 10 ns    down
*  9  e(68) + 0.5 ns          pd until e(69) + 10 ns    up
* 10  e(75) + 140 ns          pd until e(77) + 10 ns    up
* 11  e(83) + 220 ns          pd until e(85) + 10 ns    up
* 12  e(91) + 2 ns            pd until e(92) + 10 ns    down
* 13  e(98) + 135 ns          pd until e(100) + 10 ns   down
* 14  e(106) + 30 ns          pd until e(107) + 10 ns   up
* 15  e(113) + 180 ns         pd until e(115) + 10 ns   up
* 16  e(121) + 60 ns          pd until e(122) + 10 ns   down
* 17  e(128) + 90 ns          pd until e(129) + 10 ns   down
* 18  e(135) + 123 ns         pd until e(137) + 10 ns   down
* 19  e(143) + 125 ns         pd until e(145) + 10 ns   down
* 20  e(151) + 126 ns         pd until e(153) + 10 ns   down
* 21  e(159) + 127 ns         pd until e(161) + 10 ns   up
* 22  e(167) + 0.5 ns         pd pulse of 0.5 ns        up
* 23  e(173) + 150 ns         pd pulse of 1 ns          down
* 24  e(179) - 0.5 ns         pd pulse of 2 ns          up
* 25  e(184) + 126 ns         pd pulse of 5 ns          down
* 26  e(190) + 40 ns          rst_n pulse of 20 ns      up
* 27  e(196) + 170 ns         rst_n pulse of 20 ns      down
* 28  e(202) + 100 ns         pd until e(203) + 10 ns   up
vpd pd_src 0 pwl(0 0
+ {e(7)+150n} 0 {e(7)+151n} {vdd} {e(9)+10n} {vdd} {e(9)+11n} 0
+ {e(15)-2n} 0 {e(15)-1n} {vdd} {e(16)+10n} {vdd} {e(16)+11n} 0
+ {e(22)+150n} 0 {e(22)+151n} {vdd} {e(24)+10n} {vdd} {e(24)+11n} 0
+ {e(30)+175n} 0 {e(30)+176n} {vdd} {e(32)+10n} {vdd} {e(32)+11n} 0
+ {e(38)-0.5n} 0 {e(38)+0.5n} {vdd} {e(39)+10n} {vdd} {e(39)+11n} 0
+ {e(45)+160n} 0 {e(45)+161n} {vdd} {e(47)+10n} {vdd} {e(47)+11n} 0
+ {e(53)} 0 {e(53)+1n} {vdd} {e(54)+10n} {vdd} {e(54)+11n} 0
+ {e(60)+200n} 0 {e(60)+201n} {vdd} {e(62)+10n} {vdd} {e(62)+11n} 0
+ {e(68)+0.5n} 0 {e(68)+1.5n} {vdd} {e(69)+10n} {vdd} {e(69)+11n} 0
+ {e(75)+140n} 0 {e(75)+141n} {vdd} {e(77)+10n} {vdd} {e(77)+11n} 0
+ {e(83)+220n} 0 {e(83)+221n} {vdd} {e(85)+10n} {vdd} {e(85)+11n} 0
+ {e(91)+2n} 0 {e(91)+3n} {vdd} {e(92)+10n} {vdd} {e(92)+11n} 0
+ {e(98)+135n} 0 {e(98)+136n} {vdd} {e(100)+10n} {vdd} {e(100)+11n} 0
+ {e(106)+30n} 0 {e(106)+31n} {vdd} {e(107)+10n} {vdd} {e(107)+11n} 0
+ {e(113)+180n} 0 {e(113)+181n} {vdd} {e(115)+10n} {vdd} {e(115)+11n} 0
+ {e(121)+60n} 0 {e(121)+61n} {vdd} {e(122)+10n} {vdd} {e(122)+11n} 0
+ {e(128)+90n} 0 {e(128)+91n} {vdd} {e(129)+10n} {vdd} {e(129)+11n} 0
+ {e(135)+123n} 0 {e(135)+124n} {vdd} {e(137)+10n} {vdd} {e(137)+11n} 0
+ {e(143)+125n} 0 {e(143)+126n} {vdd} {e(145)+10n} {vdd} {e(145)+11n} 0
+ {e(151)+126n} 0 {e(151)+127n} {vdd} {e(153)+10n} {vdd} {e(153)+11n} 0
+ {e(159)+127n} 0 {e(159)+128n} {vdd} {e(161)+10n} {vdd} {e(161)+11n} 0
+ {e(167)+0.5n} 0 {e(167)+0.666667n} {vdd} {e(167)+1n} {vdd} {e(167)+1.16667n} 0
+ {e(173)+150n} 0 {e(173)+150.2n} {vdd} {e(173)+151n} {vdd} {e(173)+151.2n} 0
+ {e(179)-0.5n} 0 {e(179)-0.3n} {vdd} {e(179)+1.5n} {vdd} {e(179)+1.7n} 0
+ {e(184)+126n} 0 {e(184)+126.2n} {vdd} {e(184)+131n} {vdd} {e(184)+131.2n} 0
+ {e(202)+100n} 0 {e(202)+101n} {vdd} {e(203)+10n} {vdd} {e(203)+11n} 0)
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 0 {e(1)+100n} 0 {e(1)+102n} {vdd}
+ {e(190)+40n} {vdd} {e(190)+41n} 0 {e(190)+60n} 0 {e(190)+61n} {vdd}
+ {e(196)+170n} {vdd} {e(196)+171n} 0 {e(196)+190n} 0 {e(196)+191n} {vdd})
rrst rst_src rst_n 1k

* SEARCH DIRECTION
* hi alone drives the search up and lo alone down, as the comparators would for an amplitude above or
* below every window. Each change comes in the low phase two periods ahead of the case's first
* decision, after the case before it has ended.
vup up_src 0 pwl(0 {vdd}
+ {e(36)+200n} {vdd} {e(36)+201n} 0
+ {e(66)+200n} 0 {e(66)+201n} {vdd}
+ {e(89)+200n} {vdd} {e(89)+201n} 0
+ {e(104)+200n} 0 {e(104)+201n} {vdd}
+ {e(119)+200n} {vdd} {e(119)+201n} 0
+ {e(157)+200n} 0 {e(157)+201n} {vdd}
+ {e(171)+200n} {vdd} {e(171)+201n} 0
+ {e(177)+200n} 0 {e(177)+201n} {vdd}
+ {e(182)+200n} {vdd} {e(182)+201n} 0
+ {e(188)+200n} 0 {e(188)+201n} {vdd}
+ {e(194)+200n} {vdd} {e(194)+201n} 0
+ {e(200)+200n} 0 {e(200)+201n} {vdd})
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
tran 100p 52351n 0 2n
wrdata keeper.txt v(clk) v(pd) v(rst_n) v(mode2) v(mode1) v(mode0) v(ready) v(mode_kept2) v(mode_kept1)
+ v(mode_kept0) v(xdut.xlogic.en) v(clk_ctrl) v(sleep) v(vdd_ctrl) v(vdd)
.endc
.end
