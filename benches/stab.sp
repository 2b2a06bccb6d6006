misdet stability: loop gain of the ladder sink's regulating amplifier with its real loads, modes 0 and 7
.include $ROOT/spice/misdet.spice
.param mode=0 vinj=1 iinj=0
* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pd_b 1k
.include $ROOT/benches/selects.inc
* THRESHOLDS, TAPS OF A DIVIDER FROM A 1.0 V REFERENCE
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k
* RF PORT terminated, no carrier
rport rf 0 50
* DETECTOR PATH AND COMPARATORS, with the macro's wire loads
xdut rf out vref_lo vref_hi pd pd_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo hi vdd 0 sink_drive sink_gate misdet_path
clo lo 0 3f
chi hi 0 3f
* LOOP PROBE
* Tian's probe at the cascode gate: a series voltage and a shunt current injection in two runs.
* The amplifier drives sink_drive and the cascode gate is sink_gate; the macro joins the two.
vprobe sink_gate sink_drive dc 0 ac {vinj}
iprobe 0 sink_gate dc 0 ac {iinj}
.control
set num_threads=1
foreach m 0 7
  alterparam mode=$m
  alterparam vinj=1
  alterparam iinj=0
  reset
  ac dec 20 1e3 1e10
  let v_inj = v(sink_gate)
  let i_inj = i(vprobe)
  set voltage_plot = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 20 1e3 1e10
  let v_cur = v(sink_gate)
  let i_cur = i(vprobe)
  let v_vlt = {$voltage_plot}.v_inj
  let i_vlt = {$voltage_plot}.i_inj
  let loop_gain = -1 / (1 - 1 / (2 * (i_vlt * v_cur - v_vlt * i_cur) + v_vlt + i_cur))
  let gain_mag = mag(loop_gain)
  let gain_phase = cph(loop_gain) * 180 / pi
  meas ac unity_hz when gain_mag=1 fall=1
  meas ac phase_at_unity find gain_phase at=unity_hz
  let gain_dc_db = 20 * log10(gain_mag[0])
  let margin = 180 + phase_at_unity
  echo "mode $m: dc loop gain $&gain_dc_db dB, unity gain at $&unity_hz Hz, phase margin $&margin deg"
  set margin_$m = "$&margin"
end
let pm_mode0_deg = $margin_0
let pm_mode7_deg = $margin_7
let pm_deg = pm_mode0_deg
if pm_mode7_deg < pm_mode0_deg
  let pm_deg = pm_mode7_deg
end
echo "pm_mode0_deg = $&pm_mode0_deg"
echo "pm_mode7_deg = $&pm_mode7_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
