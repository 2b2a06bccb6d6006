* misdet macro: detector path, mode ladder, reference, window comparators and logic buffers
* Wire loads are estimates from the floorplan (about 0.1 fF per um on Metal2) until extraction.
* The comparators carry their own loads on itail and y, and logic_if on pd, pd_b, therm and lo, hi.

.subckt misdet rf out vref_lo vref_hi pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 lo hi vdd vss

* LOGIC BUFFERS
xlogic vdd vss pd pd_i pd_b_i therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ therm_i0 therm_i1 therm_i2 therm_i3 therm_i4 therm_i5 therm_i6 lo_comp hi_comp lo hi logic_if

* REFERENCE
xbias vdd pd_i pd_b_i g_rep iladder vcas itail_lo itail_hi vss bias_ref

* DETECTOR PATH
xcore rf vb g_rep vcas d vss vsrc det_core
xmirror vdd d out pd_i vss vsrc det_mirror
xladder vdd g_rep iladder therm_i0 therm_i1 therm_i2 therm_i3 therm_i4 therm_i5 therm_i6 pd_i vb vss mode_ladder

* WINDOW COMPARATORS
xcomp_lo vdd vref_lo out itail_lo pd_i lo_comp vss comp_lo
xcomp_hi vdd out vref_hi itail_hi pd_i hi_comp vss comp_hi

* WIRE LOADS
xw_g_rep g_rep vss cparasitic c=6f
xw_iladder iladder vss cparasitic c=4f
xw_vcas vcas vss cparasitic c=4f
xw_vsrc vsrc vss cparasitic c=4f

.ends misdet
