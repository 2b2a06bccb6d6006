misdet settle: output after the largest mode moves of a search, detector path with the tap selects switched at 700 ns
.include $ROOT/spice/misdet.spice
* Run 1: mode 0 to mode 4 at 150 mV, the first move of the search after the loop's wake.
* Run 2: mode 0 to mode 7 at 275 mV, the largest move. Mode 0 clips in both, so the bias path moves from its
* clipped state. The controller samples the comparators 125 ns after a move (the falling clock edge) and,
* unless that reading is past the far threshold, again 375 ns after it. sample is the output 118 ns after the
* selects switch, resample 368 ns after, and t10_ns the time to within 10% of the final value.
.param m=4 amp=150m

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 1k
vpdb pdb_src 0 pwl(0 0 100n 0 101n {vdd})
rpdb pdb_src pd_b 1k

* TAP SELECTS: mode 0 until 700 ns, then mode m, with 2 ns edges through 1 kohm as logic_if drives them
vs0 s0 0 pwl(0 {vdd} 700n {vdd} 702n 0)
vs0b s0b 0 pwl(0 0 700n 0 702n {vdd})
vs1 s1 0 pwl(0 0 700n 0 702n {m == 1 ? vdd : 0})
vs1b s1b 0 pwl(0 {vdd} 700n {vdd} 702n {m == 1 ? 0 : vdd})
vs2 s2 0 pwl(0 0 700n 0 702n {m == 2 ? vdd : 0})
vs2b s2b 0 pwl(0 {vdd} 700n {vdd} 702n {m == 2 ? 0 : vdd})
vs3 s3 0 pwl(0 0 700n 0 702n {m == 3 ? vdd : 0})
vs3b s3b 0 pwl(0 {vdd} 700n {vdd} 702n {m == 3 ? 0 : vdd})
vs4 s4 0 pwl(0 0 700n 0 702n {m == 4 ? vdd : 0})
vs4b s4b 0 pwl(0 {vdd} 700n {vdd} 702n {m == 4 ? 0 : vdd})
vs5 s5 0 pwl(0 0 700n 0 702n {m == 5 ? vdd : 0})
vs5b s5b 0 pwl(0 {vdd} 700n {vdd} 702n {m == 5 ? 0 : vdd})
vs6 s6 0 pwl(0 0 700n 0 702n {m == 6 ? vdd : 0})
vs6b s6b 0 pwl(0 {vdd} 700n {vdd} 702n {m == 6 ? 0 : vdd})
vs7 s7 0 pwl(0 0 700n 0 702n {m == 7 ? vdd : 0})
vs7b s7b 0 pwl(0 {vdd} 700n {vdd} 702n {m == 7 ? 0 : vdd})
r0 s0 sel0 1k
r1 s1 sel1 1k
r2 s2 sel2 1k
r3 s3 sel3 1k
r4 s4 sel4 1k
r5 s5 sel5 1k
r6 s6 sel6 1k
r7 s7 sel7 1k
r0b s0b sel_b0 1k
r1b s1b sel_b1 1k
r2b s2b sel_b2 1k
r3b s3b sel_b3 1k
r4b s4b sel_b4 1k
r5b s5b sel_b5 1k
r6b s6b sel_b6 1k
r7b s7b sel_b7 1k

* THRESHOLDS, TAPS OF A DIVIDER FROM A 1.0 V REFERENCE
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 2.4 GHz (1.5 ohm)
bport port 0 v = {amp} * sin(2 * pi * 2.4e9 * time)
rport port p1 50
lser p1 p2 1n
rser p2 rf 1.5

xdut rf out vref_lo vref_hi pd pd_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo hi vdd 0 sink sink misdet_path
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
save v(out)
tran 50p 1400n 0 50p
meas tran final4 avg v(out) from=1300n to=1400n
meas tran sample4 avg v(out) from=815n to=820n
meas tran resample4 avg v(out) from=1065n to=1070n
let lim4 = 1.1 * final4
meas tran t10_4 when v(out)=$&lim4 fall=last
let t10_mode4_ns = (t10_4 - 702e-9) * 1e9
echo "final_mode4_v = $&final4"
echo "sample_mode4_v = $&sample4"
echo "resample_mode4_v = $&resample4"
echo "t10_mode4_ns = $&t10_mode4_ns"
alterparam m=7
alterparam amp=275m
reset
tran 50p 1400n 0 50p
meas tran final7 avg v(out) from=1300n to=1400n
meas tran sample7 avg v(out) from=815n to=820n
meas tran resample7 avg v(out) from=1065n to=1070n
let lim7 = 1.1 * final7
meas tran t10_7 when v(out)=$&lim7 fall=last
let t10_mode7_ns = (t10_7 - 702e-9) * 1e9
echo "final_mode7_v = $&final7"
echo "sample_mode7_v = $&sample7"
echo "resample_mode7_v = $&resample7"
echo "t10_mode7_ns = $&t10_mode7_ns"
.endc
.end
