comparators comp_lo and comp_hi: trip points, hysteresis, delay, power-down and quiescent current

* SUPPLIES
* vdd feeds the comparators alone, so its current is theirs. The pd driver and the loads sit on aux.
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* REFERENCE TAPS
vreflo ref_lo_src 0 0.2
rreflo ref_lo_src ref_lo 50k
vrefhi ref_hi_src 0 0.85
rrefhi ref_hi_src ref_hi 50k

* DETECTOR OUTPUT, 100 kohm and 150 fF
* Ramps through the threshold at 5 mV/us, down and back for lo, up and back for hi.
vdetlo det_lo_src 0 pwl(0 0.25 2u 0.25 22u 0.15 42u 0.25)
rdetlo det_lo_src out_lo 100k
cdetlo out_lo 0 150f
vdethi det_hi_src 0 pwl(0 0.80 2u 0.80 22u 0.90 42u 0.80)
rdethi det_hi_src out_hi 100k
cdethi out_hi 0 150f

* TAIL BIAS
* The bias block sinks 1 uA from itail of comp_lo and sources 1 uA from vdd into itail of comp_hi.
* Both legs are off in power-down, as the bias block is.
itlo tail_lo_src 0 pwl(0 1u 43u 1u 43.01u 0)
rtlo itail_lo tail_lo_src 20k
ithi vdd tail_hi_src pwl(0 1u 43u 1u 43.01u 0)
rthi tail_hi_src itail_hi 20k

* POWER-DOWN DRIVER
vpdin pd_in_src 0 pwl(0 {vdd} 43u {vdd} 43.001u 0)
rpdin pd_in_src pd_in 1k
xpdp pd pd_in aux aux sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpdn pd pd_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* DEVICES UNDER TEST
xlo vdd ref_lo out_lo itail_lo pd lo 0 comp_lo
xhi vdd out_hi ref_hi itail_hi pd hi 0 comp_hi

* LOADS, one small inverter each
xllp lo_b lo aux aux sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlln lo_b lo 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlhp hi_b hi aux aux sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlhn hi_b hi 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(out_lo) v(out_hi) v(lo) v(hi) v(vdd) i(vdd)

* RAMPS, QUIESCENT AND POWER-DOWN
tran 5n 80u
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran lo_down find v(out_lo) when v(lo)=$&half rise=1 td=2u
meas tran lo_up find v(out_lo) when v(lo)=$&half fall=1 td=22u
meas tran hi_up find v(out_hi) when v(hi)=$&half rise=1 td=2u
meas tran hi_down find v(out_hi) when v(hi)=$&half fall=1 td=22u
meas tran iactive avg i(vdd) from=1u to=2u
meas tran ileak avg i(vdd) from=70u to=80u
let trip_lo = (lo_down + lo_up)/2
let trip_hi = (hi_up + hi_down)/2
let trip_lo_mv = 1000*trip_lo
let trip_hi_mv = 1000*trip_hi
let hyst_lo_mv = 1000*(lo_up - lo_down)
let hyst_hi_mv = 1000*(hi_up - hi_down)
let iq_ua = -1e6*iactive
let ipd_na = -1e9*ileak
echo "trip_lo_mv = $&trip_lo_mv"
echo "trip_hi_mv = $&trip_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "iq_ua = $&iq_ua"
echo "ipd_na = $&ipd_na"

* OVERDRIVE STEPS
* 20 mV either side of the measured trip point, launched at the source behind 100 kohm
set half = $&half
let lo_above = trip_lo + 0.02
let lo_below = trip_lo - 0.02
let hi_above = trip_hi + 0.02
let hi_below = trip_hi - 0.02
alter @vdetlo[pwl] = [ 0 $&lo_above 1e-6 $&lo_above 1.001e-6 $&lo_below 2.5e-6 $&lo_below 2.501e-6 $&lo_above ]
alter @vdethi[pwl] = [ 0 $&hi_below 1e-6 $&hi_below 1.001e-6 $&hi_above 2.5e-6 $&hi_above 2.501e-6 $&hi_below ]
tran 1n 4u
meas tran lo_rise trig at=1.0005e-6 targ v(lo) val=$half rise=1
meas tran lo_fall trig at=2.5005e-6 targ v(lo) val=$half fall=1 td=2.5e-6
meas tran hi_rise trig at=1.0005e-6 targ v(hi) val=$half rise=1
meas tran hi_fall trig at=2.5005e-6 targ v(hi) val=$half fall=1 td=2.5e-6
let delay_lo_ns = 1e9*max(lo_rise, lo_fall)
let delay_hi_ns = 1e9*max(hi_rise, hi_fall)
echo "delay_lo_ns = $&delay_lo_ns"
echo "delay_hi_ns = $&delay_hi_ns"
.endc
.end
