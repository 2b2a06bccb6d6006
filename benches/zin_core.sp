det_core input impedance, 2 to 6 GHz, mode 3 bias

* SUPPLY
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* RF PORT: 50 ohm, then 1 nH with Q = 10 at 4 GHz (2.5 ohm)
vport port 0 dc 0 ac 1
rport port p1 50
lser p1 p2 1n
rser p2 rf 2.5

* NEIGHBOURS
* vb follows g_rep three ladder steps down, behind the tap switch
evb vb_tap 0 vol='v(g_rep) - 0.06'
rtap vb_tap vb 20k
ig_rep vdd g_rep dc 4u
icas vdd vcas dc 0.6u
xrt vdd vsrc 0 rppd w=1u l=260u m=1 b=0
xmd d d vdd vdd sg13_lv_pmos w=8u l=1.2u ng=1 m=1

xdut rf vb g_rep vcas d 0 vsrc det_core

.control
set num_threads=1
ac lin 41 2e9 6e9
let zin = v(rf) / ((v(p2) - v(rf)) / 2.5)
let zmag = mag(zin)
let cin = imag(1 / zin) / (2 * pi * real(frequency))
let zmin = vecmin(zmag)
let cmax = vecmax(real(cin)) * 1e15
let cmin = vecmin(real(cin)) * 1e15
echo "zmin_ohm = $&zmin"
echo "cin_ff = $&cmax"
echo "cin_least_ff = $&cmin"
.endc
.end
