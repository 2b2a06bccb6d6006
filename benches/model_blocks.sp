misdet model blocks: bias points, mirror, comparators, coupling, output pole and settling, no carrier
.include model_path.inc
.param amp_rf=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let half = supply / 2

* BIAS POINTS OF THE EIGHT MODES, NO CARRIER
* Vgs of the detector and Vds under its cascode, with the output that they give
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 0 cascode 0 out $&v(out) vgs $&vgs vds $&vds"
alter @vsel0[pwl] = [ 0 0 1 0 ]
alter @vselb0[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel1[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb1[pwl] = [ 0 0 1 0 ]
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 1 cascode 0 out $&v(out) vgs $&vgs vds $&vds"
alter @vsel1[pwl] = [ 0 0 1 0 ]
alter @vselb1[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel2[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb2[pwl] = [ 0 0 1 0 ]
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 2 cascode 0 out $&v(out) vgs $&vgs vds $&vds"
alter @vsel2[pwl] = [ 0 0 1 0 ]
alter @vselb2[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel3[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb3[pwl] = [ 0 0 1 0 ]
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 3 cascode 0 out $&v(out) vgs $&vgs vds $&vds"
alter @vsel3[pwl] = [ 0 0 1 0 ]
alter @vselb3[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel4[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb4[pwl] = [ 0 0 1 0 ]
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 4 cascode 0 out $&v(out) vgs $&vgs vds $&vds"
alter @vsel4[pwl] = [ 0 0 1 0 ]
alter @vselb4[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel5[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb5[pwl] = [ 0 0 1 0 ]
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 5 cascode 0 out $&v(out) vgs $&vgs vds $&vds"
alter @vsel5[pwl] = [ 0 0 1 0 ]
alter @vselb5[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel6[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb6[pwl] = [ 0 0 1 0 ]
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 6 cascode 0 out $&v(out) vgs $&vgs vds $&vds"
alter @vsel6[pwl] = [ 0 0 1 0 ]
alter @vselb6[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel7[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb7[pwl] = [ 0 0 1 0 ]
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 7 cascode 0 out $&v(out) vgs $&vgs vds $&vds"

* CASCODE BIAS MOVED, MODE 7
* These points separate the detector's own slope from the part that its drain takes back through DIBL.
alter ivcas = 0.2u
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 7 cascode 1 out $&v(out) vgs $&vgs vds $&vds"
alter ivcas = -0.2u
op
let vgs = v(xcore.gate) - v(vsrc)
let vds = v(xcore.drain1) - v(vsrc)
echo "bias mode 7 cascode -1 out $&v(out) vgs $&vgs vds $&vds"
alter ivcas = 0

* MIRROR AND LOAD, MODE 7
dc isink 0 3u 50n
wrdata mirror.txt v(out)

* COMPARATOR TRIP POINTS, MODE 7, INPUT FORCED THROUGH 1 KOHM
* Both directions, so that the hysteresis averages out
alter rforce = 1k
dc vforce 0.1 0.3 0.5m
meas dc lo_up find v(out) when v(lo)=half fall=1
set lo_up = "$&lo_up"
dc vforce 0.3 0.1 -0.5m
meas dc lo_down find v(out) when v(lo)=half rise=1
set lo_down = "$&lo_down"
dc vforce 0.75 0.95 0.5m
meas dc hi_up find v(out) when v(hi)=half rise=1
set hi_up = "$&hi_up"
dc vforce 0.95 0.75 -0.5m
meas dc hi_down find v(out) when v(hi)=half fall=1
set hi_down = "$&hi_down"
echo "trip lo $lo_up $lo_down hi $hi_up $hi_down"

* COMPARATOR DELAYS, 20 MV OVERDRIVE EACH WAY FROM THE TRIP POINT
* The input edge is 1 ns through 1 kohm, so the delay is the comparator's own; the output pole is apart.
let lo_trip = ($lo_up + $lo_down) / 2
let hi_trip = ($hi_up + $hi_down) / 2
let lo_above = lo_trip + 0.02
let lo_below = lo_trip - 0.02
let hi_above = hi_trip + 0.02
let hi_below = hi_trip - 0.02
alter @vforce[pwl] = [ 0 $&lo_above 100n $&lo_above 101n $&lo_below 400n $&lo_below 401n $&lo_above 700n $&lo_above 701n $&hi_below 1000n $&hi_below 1001n $&hi_above 1300n $&hi_above 1301n $&hi_below ]
tran 0.2n 1600n 0 0.5n
meas tran lo_rise trig at=100.5n targ v(lo) val=$&half rise=1
meas tran lo_fall trig at=400.5n targ v(lo) val=$&half fall=1 td=400n
meas tran hi_rise trig at=1000.5n targ v(hi) val=$&half rise=1 td=1000n
meas tran hi_fall trig at=1300.5n targ v(hi) val=$&half fall=1 td=1300n
echo "delay lo $&lo_rise $&lo_fall hi $&hi_rise $&hi_fall"
alter rforce = 1e12
alter @vforce[pwl] = [ 0 0 1 0 ]

* COUPLING TO THE GATE AND THE PORT'S DIVIDER, MODE 3, 2.4 GHZ
alter @vsel7[pwl] = [ 0 0 1 0 ]
alter @vselb7[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel3[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb3[pwl] = [ 0 0 1 0 ]
ac lin 1 2.4e9 2.4e9
let gate_share = abs(v(xcore.gate) / v(rf))
let port_share = abs(v(rf) / v(port))
let drain_share = v(xcore.drain1) / v(xcore.gate)
let drain_real = real(drain_share)
let drain_imag = imag(drain_share)
echo "coupling $&gate_share port $&port_share drain $&drain_real $&drain_imag"

* OUTPUT POLE, MODE 0
* A small-signal current into the mirror's diode, answered at out
alter @vsel3[pwl] = [ 0 0 1 0 ]
alter @vselb3[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel0[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb0[pwl] = [ 0 0 1 0 ]
alter vport ac = 0
alter iprobe ac = 1
ac dec 40 1e5 1e10
wrdata pole.txt vm(out)
alter iprobe ac = 0
alter vport ac = 1

* WAKE AND MODE MOVE, NO CARRIER
* pd falls at 20 ns in mode 0; the move to mode 7 comes at 1220 ns.
alter @vpd[pwl] = [ 0 $&supply 20n $&supply 22n 0 ]
alter @vpdb[pwl] = [ 0 0 20n 0 22n $&supply ]
alter @vsel0[pwl] = [ 0 $&supply 1220n $&supply 1222n 0 ]
alter @vselb0[pwl] = [ 0 0 1220n 0 1222n $&supply ]
alter @vsel7[pwl] = [ 0 0 1220n 0 1222n $&supply ]
alter @vselb7[pwl] = [ 0 $&supply 1220n $&supply 1222n 0 ]
tran 0.5n 2200n 0 2n
let vgs = v(xcore.gate) - v(vsrc)
wrdata settle.txt v(out) vgs
.endc
.end
