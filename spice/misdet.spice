* misdet macro: detector path, mode ladder, reference, window comparators and logic buffers
* Wire loads between blocks are estimates from the floorplan (about 0.1 fF per um on Metal2).
* The comparators carry their own loads on itail and y, and logic_if on pd, pd_b, sel, sel_b and lo, hi.

* DETECTOR PATH AND COMPARATORS
* Everything but the logic buffers. The benches of the detector path drive pd, pd_b and the tap selects
* through 1 kohm, as logic_if does, and the ladder sink's loop is opened at sink_drive and sink_gate.
.subckt misdet_path rf out vref_lo vref_hi pd pd_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo_comp hi_comp vdd vss sink_drive sink_gate

xbias vdd pd pd_b g_rep iladder vcas itail_lo itail_hi vss sink_drive sink_gate bias_ref
xcore rf vb g_rep vcas d vss vsrc det_core
xmirror vdd d out pd vss vsrc det_mirror
xladder vdd g_rep iladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 pd vb vss mode_ladder
xcomp_lo vdd vref_lo out itail_lo pd lo_comp vss comp_lo
xcomp_hi vdd out vref_hi itail_hi pd hi_comp vss comp_hi

* WIRE LOADS
xw_g_rep g_rep vss cparasitic c=6f
xw_iladder iladder vss cparasitic c=4f
xw_vcas vcas vss cparasitic c=4f
xw_vsrc vsrc vss cparasitic c=4f
xw_d d vss cparasitic c=3f
xw_out out vss cparasitic c=5f
xw_vb vb vss cparasitic c=3f

.ends misdet_path

* MACRO
* The controller sits outside on vdd_ctrl: clk_ctrl, sleep, lo, hi and mode_kept go to it, and
* mode and ready come back. therm is internal, decoded from the live or the kept mode.
.subckt misdet rf out vref_lo vref_hi pd rst_n clk lo hi clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 vdd_ctrl vdd vss

xlogic vdd vss vdd_ctrl pd rst_n clk clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 pd_i pd_b_i sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo_comp hi_comp lo hi logic_if

* The ladder sink's amplifier drives its cascode gate through sink_drive.
xpath rf out vref_lo vref_hi pd_i pd_b_i sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo_comp hi_comp vdd vss sink_drive sink_drive misdet_path

.ends misdet
