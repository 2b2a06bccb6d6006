det_mirror alone: mirror ratio at 0.6 and 1.6 uA, and time constant from d to out

* SUPPLY
vdd vdd 0 {vdd}
vpd pd 0 0

* CURRENT SINK ON D
* The bench's ideal reference feeds a kit nMOS mirror, so d sees a transistor's output.
iref vdd gsink dc 0.6u ac 1
xmref gsink gsink 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xmsink dsink gsink 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
vsense d dsink 0

xdut vdd d out pd 0 vsrc det_mirror

* LOADS
* two comparator inputs on out, det_core's source resistor and capacitor on vsrc
xcload out 0 cap_cmim w=2.4u l=2.4u m=1
xrs vsrc 0 0 rppd w=0.5u l=19.5u m=1 b=0
xcs vsrc 0 cap_cmim w=25.8u l=25.8u m=1

* Equal units at the same voltage as RL, so their current is the output current.
iout 0 out dc 0 ac 0
eout outcopy 0 out 0 1
vrep outcopy rep0 0
xrep1 rep0 rep1 0 rppd w=1u l=81u m=1 b=0
xrep2 rep1 rep2 0 rppd w=1u l=81u m=1 b=0
xrep3 rep2 rep3 0 rppd w=1u l=81u m=1 b=0
xrep4 rep3 rep4 0 rppd w=1u l=81u m=1 b=0
xrep5 rep4 rep5 0 rppd w=1u l=81u m=1 b=0
xrep6 rep5 0 0 rppd w=1u l=81u m=1 b=0

.control
set num_threads=1

* RATIO AT BOTH CURRENTS
* The sink's drain sits higher than its reference, so iref is scaled twice to put the target into d.
foreach target 0.6e-6 1.6e-6
  alter iref dc = $target
  op
  let scaled = $target * $target / i(vsense)
  set scaled = "$&scaled"
  alter iref dc = $scaled
  op
  let scaled = $scaled * $target / i(vsense)
  set scaled = "$&scaled"
  alter iref dc = $scaled
  op
  let ratio_now = i(vrep) / i(vsense)
  let id_ua = i(vsense) * 1e6
  echo "id $&id_ua uA, ratio $&ratio_now"
  if $target < 1e-6
    set low = "$&ratio_now"
    set iref_low = $scaled
  else
    set high = "$&ratio_now"
  end
end
let ratio_low = $low
let ratio_high = $high
let ratio = ratio_high
if abs(ratio_low - 4) > abs(ratio_high - 4)
  let ratio = ratio_low
end
echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
echo "ratio = $&ratio"

* TIME CONSTANTS AT 0.6 UA
alter iref dc = $iref_low
ac dec 40 10k 1g
let gain = mag(v(out) / i(vsense))
let corner = gain[0] / sqrt(2)
meas ac f_total when gain = corner fall=1
let tau_total_ns = 1e9 / (2 * pi * f_total)
echo "tau_total_ns = $&tau_total_ns"
alter iref ac = 0
alter iout ac = 1
ac dec 40 10k 1g
let zout = mag(v(out))
let corner = zout[0] / sqrt(2)
meas ac f_out when zout = corner fall=1
let tau_ns = 1e9 / (2 * pi * f_out)
echo "tau_ns = $&tau_ns"
.endc
.end
