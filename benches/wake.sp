misdet wake-up: power-down released with a carrier on rf, modes 3 and 7 at mid-window amplitude
.include $ROOT/spice/misdet.spice
.param mode=3 amp=155m

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 1k
vpdb pdb_src 0 pwl(0 0 100n 0 101n {vdd})
rpdb pdb_src pd_b 1k
.include $ROOT/benches/selects.inc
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
* 1 us runs: the same waveforms at ss_cold cut at 1 us gave a wake 2 ns shorter than at 1.15 us (554 ns).
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 50p 1u 0 50p
wrdata wake_mode3.txt v(out)
alterparam mode=7
alterparam amp=275m
reset
tran 50p 1u 0 50p
wrdata wake_mode7.txt v(out)
.endc
.end
