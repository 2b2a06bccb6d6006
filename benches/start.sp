bias_ref start-up: slow supply ramp and a start from zero current, each against a start from above the operating point
.param ramp_time=50u

* RAMPED SUPPLY
* vdd rises from 0 over 50 us through 10 ohm. pd is tied low and pd_b to the supply.
vramp ramp_src 0 pwl(0 0 {ramp_time} {vdd})
rramp ramp_src vdd_ramp 10
rpd_ramp pd_ramp 0 10k
rpdb_ramp vdd_ramp pd_b_ramp 10k
xramp vdd_ramp pd_ramp pd_b_ramp irep_ramp iladder_ramp vcas_ramp itail_lo_ramp itail_hi_ramp 0 sink_ramp sink_ramp bias_ref

* FIXED SUPPLY
vfixed fixed_src 0 {vdd}
rfixed fixed_src vdd_fixed 10

* START FROM ZERO CURRENT
* Leakage and the coupling of the ramp also pull the simulated core out of its zero-current state, so the ramp
* alone does not prove the start-up. This copy begins in that state at full supply, with no edge to move it.
rpd_zero pd_zero 0 10k
rpdb_zero vdd_fixed pd_b_zero 10k
xzero vdd_fixed pd_zero pd_b_zero irep_zero iladder_zero vcas_zero itail_lo_zero itail_hi_zero 0 sink_zero sink_zero bias_ref
.ic v(xzero.ngate)=0 v(xzero.stack)=0 v(xzero.pgate)={vdd} v(xzero.started)=0

* START FROM ABOVE
* The core gates begin well above the operating point, so this copy settles from a high current.
rpd_above pd_above 0 10k
rpdb_above vdd_fixed pd_b_above 10k
xabove vdd_fixed pd_above pd_b_above irep_above iladder_above vcas_above itail_lo_above itail_hi_above 0 sink_above sink_above bias_ref
.ic v(xabove.ngate)=0.6 v(xabove.stack)=0.9 v(xabove.pgate)=0.3

* LOADS
* irep feeds a replica stand-in and iladder a weak pMOS diode that holds the ladder foot near 0.3 V.
* itail_lo and itail_hi see the comparator tails, and vcas the cascode bias diode of det_core.
vrep_ramp irep_ramp rep_ramp 0
xrep_ramp rep_ramp rep_ramp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlad_ramp iladder_ramp iladder_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xtlo_ramp itail_lo_ramp itail_lo_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=1u l=1u ng=1 m=1
xthi_ramp itail_hi_ramp itail_hi_ramp 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xcas_ramp vcas_ramp vcas_ramp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

vrep_zero irep_zero rep_zero 0
xrep_zero rep_zero rep_zero 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlad_zero iladder_zero iladder_zero vdd_fixed vdd_fixed sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xtlo_zero itail_lo_zero itail_lo_zero vdd_fixed vdd_fixed sg13_lv_pmos w=1u l=1u ng=1 m=1
xthi_zero itail_hi_zero itail_hi_zero 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xcas_zero vcas_zero vcas_zero 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

vrep_above irep_above rep_above 0
xrep_above rep_above rep_above 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlad_above iladder_above iladder_above vdd_fixed vdd_fixed sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xtlo_above itail_lo_above itail_lo_above vdd_fixed vdd_fixed sg13_lv_pmos w=1u l=1u ng=1 m=1
xthi_above itail_hi_above itail_hi_above 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xcas_above vcas_above vcas_above 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
set num_threads=1
save vrep_ramp#branch vrep_zero#branch vrep_above#branch
tran 20n 80u 0 100n

* SETTLED CURRENTS
meas tran irep_ramp avg i(vrep_ramp) from=75u to=80u
meas tran irep_zero avg i(vrep_zero) from=75u to=80u
meas tran irep_above avg i(vrep_above) from=75u to=80u

* WORSE OF THE TWO STARTS
let ratio_ramp = irep_ramp / irep_above
let ratio_zero = irep_zero / irep_above
let ratio = ratio_ramp
if abs(ratio_zero - 1) > abs(ratio_ramp - 1)
  let ratio = ratio_zero
end
let iref = irep_ramp * 1e6
echo "ratio = $&ratio"
echo "iref_ua = $&iref"
.endc
.end
