misdet output noise, mode 3 bias, no carrier
.include $ROOT/spice/misdet.spice

* ngspice's devices make no noise in a transient, so this is a small-signal estimate at the operating
* point with no carrier. Dividing noise_out_uv by the chord slope of mode 3 (slope bench, about 8.7 V/V
* at tt) refers it to the amplitude at rf.

* ngspice stops a .noise analysis under KLU, so the deck holds Sparse 1.3 whatever a header selects
.options sparse

* SUPPLY AND CONTROLS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pd_b 1k
.param mode=3
.include $ROOT/benches/selects.inc
vref ref 0 1.0
rdiv_top ref vref_hi 30k
rdiv_mid vref_hi vref_lo 130k
rdiv_bot vref_lo 0 40k

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 4 GHz (2.5 ohm), no carrier
vport port 0 dc 0 ac 1
rport port p1 50
lser p1 p2 1n
rser p2 rf 2.5

xdut rf out vref_lo vref_hi pd pd_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo hi vdd 0 sink sink misdet_path
clo lo 0 3f
chi hi 0 3f

.control
set num_threads=1
noise v(out) vport dec 20 1k 1g

* DENSITY AT 1 MHZ
* dec 20 from 1 kHz puts point 60 at exactly 1 MHz
setplot noise1
let at_1mhz = frequency[60]
let density_nv = 1e9 * onoise_spectrum[60]
if abs(at_1mhz - 1e6) > 1
  echo "error: noise point 60 lies at $&at_1mhz Hz, not 1 MHz"
  quit 1
end
echo "noise_density_nv = $&density_nv"

* INTEGRATED, 1 KHZ TO 1 GHZ
setplot noise2
let total_uv = 1e6 * onoise_total
echo "noise_out_uv = $&total_uv"
.endc
.end
