misdet model agreement points: mode 3 in the middle of its window and mode 7 at its top, 2.4 GHz carrier
.include model_path.inc
* amp_mid and amp_top, the source amplitudes of the two points, are set by the model bench.
.param point=0 amp_mid=0 amp_top=0
.param amp_rf={point == 0 ? amp_mid : amp_top}

.control
set num_threads=1
let supply = @vdd[dc]

* MODE 3, MIDDLE OF THE WINDOW
* The output is averaged over the last 40 ns; the 40 ns before show whether it has settled.
alter @vsel0[pwl] = [ 0 0 1 0 ]
alter @vselb0[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel3[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb3[pwl] = [ 0 0 1 0 ]
tran 40p 500n 0 40p
meas tran out_mid avg v(out) from=460n to=500n
meas tran out_mid_before avg v(out) from=420n to=460n
meas tran rf_mid rms v(rf) from=460n to=500n
echo "point mid mode 3 out $&out_mid before $&out_mid_before rf_rms $&rf_mid"

* MODE 7, TOP OF THE WINDOW
alterparam point=1
reset
alter @vsel0[pwl] = [ 0 0 1 0 ]
alter @vselb0[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsel7[pwl] = [ 0 $&supply 1 $&supply ]
alter @vselb7[pwl] = [ 0 0 1 0 ]
tran 40p 500n 0 40p
meas tran out_top avg v(out) from=460n to=500n
meas tran out_top_before avg v(out) from=420n to=460n
meas tran rf_top rms v(rf) from=460n to=500n
echo "point top mode 7 out $&out_top before $&out_top_before rf_rms $&rf_top"
.endc
.end
