v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: under 10 mV drop at ss_cold} 190 -490 0 0 0.15 0.15 {}
T {4 units: raises started once the core conducts} 330 -245 0 0 0.15 0.15 {}
T {0.3% of MNA: holds started low
while the core is off} 350 90 0 0 0.15 0.15 {}
T {weak kick: the core overshoots
by about 10% at wake} 400 -128 0 0 0.15 0.15 {}
T {6 fF: the header edge at wake
cannot lift started} 215 250 0 0 0.15 0.15 {}
T {ngate, 30 um} 815 236 0 0 0.15 0.15 {}
T {core mirror, 5 units, 1.0 uA} 726 -284 0 0 0.15 0.15 {}
T {core mirror diode, 5 units} 980 -255 0 0 0.15 0.15 {}
T {opens the R1 path that
the pgate clamp feeds in pd} 985 -135 0 0 0.15 0.15 {}
T {stack diode, one MNA finger} 520 0 0 0 0.15 0.15 {}
T {K = 8 times MNS: k_drain
sits nVT ln 8 above ngate} 985 16 0 0 0.15 0.15 {}
T {unit, inversion coefficient
near 0.1 at 1 uA} 560 140 0 0 0.15 0.15 {}
T {K = 8 times MNA} 1010 140 0 0 0.15 0.15 {}
T {three units of the
output load RL:
V0 = N RL irep follows
their ratio, 63 kohm
for 1.0 uA at tt} 830 380 0 0 0.15 0.15 {}
T {12 units: 2.4 uA
for the replica} 1120 -170 0 0 0.15 0.15 {}
T {6 units: 1.2 uA for the
ladder, matches MPFEED} 1320 -170 0 0 0.15 0.15 {}
T {6 units: reference
of the ladder sink} 1520 -170 0 0 0.15 0.15 {}
T {5 units: 1.0 uA
into comp_hi} 1720 -170 0 0 0.15 0.15 {}
T {3 units: 0.6 uA into the
cascode bias diode of det_core} 1920 -170 0 0 0.15 0.15 {}
T {1 unit: amplifier tail} 2120 -170 0 0 0.15 0.15 {}
T {1 unit: feeds MNBIAS} 2320 -170 0 0 0.15 0.15 {}
T {pgate, 60 um
along the legs} 2575 -160 0 0 0.15 0.15 {}
T {vdd_gated, 80 um} 2675 -262 0 0 0.15 0.15 {}
T {dense diode: ladder_ref
sits near 2 kT/q} 2710 160 0 0 0.15 0.15 {}
T {sets the Vds of MNREF} 3090 40 0 0 0.15 0.15 {}
T {6 units 2u/2u, 1.2 uA,
long for matching} 2920 290 0 0 0.15 0.15 {}
T {same 6 units as MNREF} 3330 290 0 0 0.15 0.15 {}
T {regulated cascode, may run in
triode at a 0.12 V foot; its gate
is a port so that the stability
bench can open the loop} 3380 115 0 0 0.15 0.15 {}
T {two short switches:
pd leakage under 1 nA} 3430 -160 0 0 0.15 0.15 {}
T {second switch of the stack} 3370 0 0 0 0.15 0.15 {}
T {pMOS inputs near 50 mV} 3890 195 0 0 0.15 0.15 {}
T {matches MPIA} 3630 210 0 0 0.15 0.15 {}
T {mirror load} 3890 345 0 0 0.15 0.15 {}
T {matches MNLA} 3530 345 0 0 0.15 0.15 {}
T {ladder_gate, 20 um} 3175 380 0 0 0.15 0.15 {}
T {two short switches:
pd leakage under 1 nA} 4220 -175 0 0 0.15 0.15 {}
T {second switch of the stack} 4220 -55 0 0 0.15 0.15 {}
T {copy of MNS} 4220 140 0 0 0.15 0.15 {}
T {copy of MNA at its own Vds, 1.0 uA} 4220 280 0 0 0.15 0.15 {}
T {14 fF beside the cascode gates,
the diode is in det_core} 4575 300 0 0 0.15 0.15 {}
T {pgate to vdd} 4780 380 0 0 0.15 0.15 {}
T {ngate to vss} 5090 350 0 0 0.15 0.15 {}
T {stack to vss} 5290 350 0 0 0.15 0.15 {}
T {arms the start-up} 5490 350 0 0 0.15 0.15 {}
T {ladder_gate to vss} 5690 350 0 0 0.15 0.15 {}
T {ladder_cascode to vss} 5890 350 0 0 0.15 0.15 {}
T {ladder_drive to vss} 6090 350 0 0 0.15 0.15 {}
T {vcas to vss} 6290 350 0 0 0.15 0.15 {}
T {Junction areas and perimeters come from the kit model, which computes them from w and ng (as = ad = 0).} 0 -820 0 0 0.2 0.2 {}
T {The low-voltage nMOS of the kit has a strong drain-induced barrier lowering even at L = 10 um. MNB is} 0 -790 0 0 0.2 0.2 {}
T {therefore cascoded so that its Vds follows that of MNA, and the ladder sink forces equal drain voltages} 0 -770 0 0 0.2 0.2 {}
T {on MNREF and MNOUT with an amplifier instead of relying on output resistance.} 0 -750 0 0 0.2 0.2 {}
T {START-UP} 160 -640 0 0 0.4 0.4 {}
T {CORE} 560 -640 0 0 0.4 0.4 {}
T {OUTPUT LEGS} 1100 -640 0 0 0.4 0.4 {}
T {LADDER SINK} 2710 -640 0 0 0.4 0.4 {}
T {The amplifier drives MNCOUT until ladder_mid equals ladder_ref,
so MNOUT copies MNREF at any foot voltage.} 2710 540 0 0 0.2 0.2 {}
T {COMPARATOR TAIL SINK} 4040 -640 0 0 0.4 0.4 {}
T {CASCODE BIAS} 4500 -640 0 0 0.4 0.4 {}
T {POWER-DOWN CLAMPS} 4760 -640 0 0 0.4 0.4 {}
N 20 -540 100 -540 {lab=vdd}
N 100 -540 100 -525 {lab=vdd}
N 100 -525 100 -510 {lab=vdd}
N 100 -480 106 -480 {lab=vdd}
N 106 -525 106 -480 {lab=vdd}
N 100 -525 106 -525 {lab=vdd}
N 20 -480 60 -480 {lab=pd}
N 100 -450 100 -420 {lab=vdd_gated}
N 320 -420 320 -330 {lab=vdd_gated}
N 280 -370 280 -300 {lab=pgate}
N 320 -300 326 -300 {lab=vdd}
N 326 -345 326 -300 {lab=vdd}
N 320 -270 320 -200 {lab=started}
N 320 -200 320 -100 {lab=started}
N 320 -100 320 20 {lab=started}
N 320 -200 500 -200 {lab=started}
N 200 -100 320 -100 {lab=started}
N 200 -100 200 170 {lab=started}
N 200 230 200 480 {lab=vss}
N 320 80 320 95 {lab=vss}
N 320 95 320 480 {lab=vss}
N 314 50 320 50 {lab=vss}
N 314 50 314 95 {lab=vss}
N 314 95 320 95 {lab=vss}
N 540 -420 540 -230 {lab=vdd_gated}
N 540 -200 546 -200 {lab=vdd}
N 546 -245 546 -200 {lab=vdd}
N 540 -170 540 -140 {lab=stack}
N 540 -140 680 -140 {lab=stack}
N 680 -420 680 -330 {lab=vdd_gated}
N 674 -300 680 -300 {lab=vdd}
N 674 -345 674 -300 {lab=vdd}
N 960 -420 960 -330 {lab=vdd_gated}
N 960 -300 966 -300 {lab=vdd}
N 966 -345 966 -300 {lab=vdd}
N 720 -300 820 -300 {lab=pgate}
N 820 -300 860 -300 {lab=pgate}
N 860 -300 920 -300 {lab=pgate}
N 820 -370 820 -300 {lab=pgate}
N 960 -270 960 -240 {lab=pgate}
N 960 -240 960 -210 {lab=pgate}
N 860 -240 960 -240 {lab=pgate}
N 860 -300 860 -240 {lab=pgate}
N 900 -180 920 -180 {lab=pd}
N 960 -180 966 -180 {lab=vdd}
N 966 -225 966 -180 {lab=vdd}
N 960 -150 960 -70 {lab=cascode_drain}
N 680 -270 680 -140 {lab=stack}
N 680 -140 680 -110 {lab=stack}
N 680 -110 680 -70 {lab=stack}
N 720 -40 770 -40 {lab=stack}
N 770 -40 920 -40 {lab=stack}
N 770 -110 770 -40 {lab=stack}
N 680 -110 770 -110 {lab=stack}
N 674 -40 680 -40 {lab=vss}
N 674 -40 674 5 {lab=vss}
N 960 -40 966 -40 {lab=vss}
N 966 -40 966 5 {lab=vss}
N 680 -10 680 30 {lab=ngate}
N 680 30 680 50 {lab=ngate}
N 680 50 680 70 {lab=ngate}
N 960 -10 960 70 {lab=k_drain}
N 360 50 680 50 {lab=ngate}
N 720 100 770 100 {lab=ngate}
N 770 100 800 100 {lab=ngate}
N 800 100 920 100 {lab=ngate}
N 770 30 770 100 {lab=ngate}
N 680 30 770 30 {lab=ngate}
N 674 100 680 100 {lab=vss}
N 674 100 674 145 {lab=vss}
N 674 145 680 145 {lab=vss}
N 680 130 680 145 {lab=vss}
N 680 145 680 480 {lab=vss}
N 960 100 966 100 {lab=vss}
N 966 100 966 145 {lab=vss}
N 960 130 960 180 {lab=k_source}
N 960 240 960 280 {lab=r1_mid1}
N 960 340 960 380 {lab=r1_mid2}
N 960 440 960 480 {lab=vss}
N 800 100 800 170 {lab=ngate}
N 800 230 800 480 {lab=vss}
N 1160 -420 1160 -330 {lab=vdd_gated}
N 1120 -370 1120 -300 {lab=pgate}
N 1160 -300 1166 -300 {lab=vdd}
N 1166 -345 1166 -300 {lab=vdd}
N 1360 -420 1360 -330 {lab=vdd_gated}
N 1320 -370 1320 -300 {lab=pgate}
N 1360 -300 1366 -300 {lab=vdd}
N 1366 -345 1366 -300 {lab=vdd}
N 1560 -420 1560 -330 {lab=vdd_gated}
N 1520 -370 1520 -300 {lab=pgate}
N 1560 -300 1566 -300 {lab=vdd}
N 1566 -345 1566 -300 {lab=vdd}
N 1760 -420 1760 -330 {lab=vdd_gated}
N 1720 -370 1720 -300 {lab=pgate}
N 1760 -300 1766 -300 {lab=vdd}
N 1766 -345 1766 -300 {lab=vdd}
N 1960 -420 1960 -330 {lab=vdd_gated}
N 1920 -370 1920 -300 {lab=pgate}
N 1960 -300 1966 -300 {lab=vdd}
N 1966 -345 1966 -300 {lab=vdd}
N 2160 -420 2160 -330 {lab=vdd_gated}
N 2120 -370 2120 -300 {lab=pgate}
N 2160 -300 2166 -300 {lab=vdd}
N 2166 -345 2166 -300 {lab=vdd}
N 2360 -420 2360 -330 {lab=vdd_gated}
N 2320 -370 2320 -300 {lab=pgate}
N 2360 -300 2366 -300 {lab=vdd}
N 2366 -345 2366 -300 {lab=vdd}
N 100 -420 320 -420 {lab=vdd_gated}
N 2560 -370 2560 -230 {lab=pgate}
N 2560 -170 2560 480 {lab=vss}
N 320 -420 540 -420 {lab=vdd_gated}
N 540 -420 680 -420 {lab=vdd_gated}
N 680 -420 960 -420 {lab=vdd_gated}
N 960 -420 1160 -420 {lab=vdd_gated}
N 1160 -420 1360 -420 {lab=vdd_gated}
N 1360 -420 1560 -420 {lab=vdd_gated}
N 1560 -420 1760 -420 {lab=vdd_gated}
N 1760 -420 1960 -420 {lab=vdd_gated}
N 1960 -420 2160 -420 {lab=vdd_gated}
N 2160 -420 2360 -420 {lab=vdd_gated}
N 2360 -420 2660 -420 {lab=vdd_gated}
N 2660 -420 2660 -330 {lab=vdd_gated}
N 2660 -270 2660 480 {lab=vss}
N 280 -370 820 -370 {lab=pgate}
N 820 -370 1120 -370 {lab=pgate}
N 1120 -370 1320 -370 {lab=pgate}
N 1320 -370 1520 -370 {lab=pgate}
N 1520 -370 1720 -370 {lab=pgate}
N 1720 -370 1920 -370 {lab=pgate}
N 1920 -370 2120 -370 {lab=pgate}
N 2120 -370 2320 -370 {lab=pgate}
N 2320 -370 2560 -370 {lab=pgate}
N 1160 -270 1160 -230 {lab=irep}
N 1160 -230 1260 -230 {lab=irep}
N 1260 -230 1360 -230 {lab=irep}
N 1360 -270 1360 -230 {lab=irep}
N 1260 -230 1260 -190 {lab=irep}
N 1560 -270 1560 -230 {lab=ladder_gate}
N 2160 -270 2160 -230 {lab=amp_tail}
N 2360 -270 2360 -230 {lab=ladder_cascode}
N 1760 -270 1760 -230 {lab=itail_hi}
N 1960 -270 1960 -230 {lab=vcas}
N 2840 -10 2840 50 {lab=ladder_cascode}
N 2840 50 2840 70 {lab=ladder_cascode}
N 2880 100 2910 100 {lab=ladder_cascode}
N 2910 100 3040 100 {lab=ladder_cascode}
N 2910 50 2910 100 {lab=ladder_cascode}
N 2840 50 2910 50 {lab=ladder_cascode}
N 2834 100 2840 100 {lab=vss}
N 2834 100 2834 145 {lab=vss}
N 2834 145 2840 145 {lab=vss}
N 2840 130 2840 145 {lab=vss}
N 2840 145 2840 480 {lab=vss}
N 3080 -10 3080 30 {lab=ladder_gate}
N 3080 30 3080 70 {lab=ladder_gate}
N 3080 100 3086 100 {lab=vss}
N 3086 100 3086 145 {lab=vss}
N 3080 130 3080 170 {lab=ladder_ref}
N 3080 170 3080 210 {lab=ladder_ref}
N 3040 170 3080 170 {lab=ladder_ref}
N 3074 240 3080 240 {lab=vss}
N 3074 240 3074 285 {lab=vss}
N 3074 285 3080 285 {lab=vss}
N 3080 270 3080 285 {lab=vss}
N 3080 285 3080 480 {lab=vss}
N 3120 240 3160 240 {lab=ladder_gate}
N 3160 240 3200 240 {lab=ladder_gate}
N 3200 240 3280 240 {lab=ladder_gate}
N 3200 30 3200 240 {lab=ladder_gate}
N 3080 30 3200 30 {lab=ladder_gate}
N 3160 240 3160 310 {lab=ladder_gate}
N 3160 370 3160 480 {lab=vss}
N 3320 -210 3320 -170 {lab=iladder}
N 3320 -210 3340 -210 {lab=iladder}
N 3320 -110 3320 -50 {lab=ladder_switch}
N 3320 10 3320 70 {lab=ladder_top}
N 3320 130 3320 170 {lab=ladder_mid}
N 3320 170 3320 210 {lab=ladder_mid}
N 3320 240 3326 240 {lab=vss}
N 3326 240 3326 285 {lab=vss}
N 3320 285 3326 285 {lab=vss}
N 3320 270 3320 285 {lab=vss}
N 3320 285 3320 480 {lab=vss}
N 3314 -140 3320 -140 {lab=vss}
N 3314 -140 3314 -95 {lab=vss}
N 3314 -20 3320 -20 {lab=vss}
N 3314 -20 3314 25 {lab=vss}
N 3314 100 3320 100 {lab=vss}
N 3314 100 3314 145 {lab=vss}
N 3360 -140 3380 -140 {lab=pd_b}
N 3380 -140 3380 -80 {lab=pd_b}
N 3380 -80 3380 -20 {lab=pd_b}
N 3360 -20 3380 -20 {lab=pd_b}
N 3380 -80 3420 -80 {lab=pd_b}
N 3360 100 3400 100 {lab=sink_gate}
N 3320 170 3580 170 {lab=ladder_mid}
N 3620 90 3620 140 {lab=amp_tail}
N 3620 90 3730 90 {lab=amp_tail}
N 3730 90 3840 90 {lab=amp_tail}
N 3840 90 3840 140 {lab=amp_tail}
N 3730 50 3730 90 {lab=amp_tail}
N 3880 170 3900 170 {lab=ladder_ref}
N 3620 170 3626 170 {lab=vdd}
N 3626 125 3626 170 {lab=vdd}
N 3834 170 3840 170 {lab=vdd}
N 3834 125 3834 170 {lab=vdd}
N 3620 200 3620 230 {lab=ladder_drive}
N 3620 230 3620 270 {lab=ladder_drive}
N 3590 230 3620 230 {lab=ladder_drive}
N 3840 200 3840 250 {lab=amp_mirror}
N 3840 250 3840 270 {lab=amp_mirror}
N 3660 300 3760 300 {lab=amp_mirror}
N 3760 300 3800 300 {lab=amp_mirror}
N 3760 250 3760 300 {lab=amp_mirror}
N 3760 250 3840 250 {lab=amp_mirror}
N 3614 300 3620 300 {lab=vss}
N 3614 300 3614 345 {lab=vss}
N 3614 345 3620 345 {lab=vss}
N 3840 300 3846 300 {lab=vss}
N 3846 300 3846 345 {lab=vss}
N 3840 345 3846 345 {lab=vss}
N 3620 330 3620 345 {lab=vss}
N 3620 345 3620 480 {lab=vss}
N 3840 330 3840 345 {lab=vss}
N 3840 345 3840 480 {lab=vss}
N 4160 -210 4160 -170 {lab=itail_lo}
N 4160 -210 4180 -210 {lab=itail_lo}
N 4160 -110 4160 -50 {lab=tail_switch}
N 4160 10 4160 70 {lab=tail_top}
N 4160 130 4160 210 {lab=tail_mid}
N 4160 270 4160 285 {lab=vss}
N 4160 285 4160 480 {lab=vss}
N 4160 -140 4166 -140 {lab=vss}
N 4166 -140 4166 -95 {lab=vss}
N 4160 -20 4166 -20 {lab=vss}
N 4166 -20 4166 25 {lab=vss}
N 4160 100 4166 100 {lab=vss}
N 4166 100 4166 145 {lab=vss}
N 4160 240 4166 240 {lab=vss}
N 4166 240 4166 285 {lab=vss}
N 4160 285 4166 285 {lab=vss}
N 4100 -140 4120 -140 {lab=pd_b}
N 4100 -140 4100 -80 {lab=pd_b}
N 4100 -80 4100 -20 {lab=pd_b}
N 4100 -20 4120 -20 {lab=pd_b}
N 4070 -80 4100 -80 {lab=pd_b}
N 4090 100 4120 100 {lab=stack}
N 4090 240 4120 240 {lab=ngate}
N 4560 170 4560 210 {lab=vcas}
N 4560 270 4560 480 {lab=vss}
N 4840 255 4840 270 {lab=vdd}
N 4840 240 4840 255 {lab=vdd}
N 4840 300 4846 300 {lab=vdd}
N 4846 255 4846 300 {lab=vdd}
N 4840 255 4846 255 {lab=vdd}
N 4840 330 4840 360 {lab=pgate}
N 4770 300 4800 300 {lab=pd_b}
N 5080 240 5080 270 {lab=ngate}
N 5040 200 5040 300 {lab=pd}
N 5080 300 5086 300 {lab=vss}
N 5086 300 5086 345 {lab=vss}
N 5080 345 5086 345 {lab=vss}
N 5080 330 5080 345 {lab=vss}
N 5080 345 5080 480 {lab=vss}
N 5280 240 5280 270 {lab=stack}
N 5240 200 5240 300 {lab=pd}
N 5280 300 5286 300 {lab=vss}
N 5286 300 5286 345 {lab=vss}
N 5280 345 5286 345 {lab=vss}
N 5280 330 5280 345 {lab=vss}
N 5280 345 5280 480 {lab=vss}
N 5480 240 5480 270 {lab=started}
N 5440 200 5440 300 {lab=pd}
N 5480 300 5486 300 {lab=vss}
N 5486 300 5486 345 {lab=vss}
N 5480 345 5486 345 {lab=vss}
N 5480 330 5480 345 {lab=vss}
N 5480 345 5480 480 {lab=vss}
N 5680 240 5680 270 {lab=ladder_gate}
N 5640 200 5640 300 {lab=pd}
N 5680 300 5686 300 {lab=vss}
N 5686 300 5686 345 {lab=vss}
N 5680 345 5686 345 {lab=vss}
N 5680 330 5680 345 {lab=vss}
N 5680 345 5680 480 {lab=vss}
N 5880 240 5880 270 {lab=ladder_cascode}
N 5840 200 5840 300 {lab=pd}
N 5880 300 5886 300 {lab=vss}
N 5886 300 5886 345 {lab=vss}
N 5880 345 5886 345 {lab=vss}
N 5880 330 5880 345 {lab=vss}
N 5880 345 5880 480 {lab=vss}
N 6080 240 6080 270 {lab=ladder_drive}
N 6040 200 6040 300 {lab=pd}
N 6080 300 6086 300 {lab=vss}
N 6086 300 6086 345 {lab=vss}
N 6080 345 6086 345 {lab=vss}
N 6080 330 6080 345 {lab=vss}
N 6080 345 6080 480 {lab=vss}
N 6280 240 6280 270 {lab=vcas}
N 6240 200 6240 300 {lab=pd}
N 6280 300 6286 300 {lab=vss}
N 6286 300 6286 345 {lab=vss}
N 6280 345 6286 345 {lab=vss}
N 6280 330 6280 345 {lab=vss}
N 6280 345 6280 480 {lab=vss}
N 5000 200 5040 200 {lab=pd}
N 5040 200 5240 200 {lab=pd}
N 5240 200 5440 200 {lab=pd}
N 5440 200 5640 200 {lab=pd}
N 5640 200 5840 200 {lab=pd}
N 5840 200 6040 200 {lab=pd}
N 6040 200 6240 200 {lab=pd}
N 20 480 200 480 {lab=vss}
N 200 480 320 480 {lab=vss}
N 320 480 680 480 {lab=vss}
N 680 480 800 480 {lab=vss}
N 800 480 960 480 {lab=vss}
N 960 480 2560 480 {lab=vss}
N 2560 480 2660 480 {lab=vss}
N 2660 480 2840 480 {lab=vss}
N 2840 480 3080 480 {lab=vss}
N 3080 480 3160 480 {lab=vss}
N 3160 480 3320 480 {lab=vss}
N 3320 480 3620 480 {lab=vss}
N 3620 480 3840 480 {lab=vss}
N 3840 480 4160 480 {lab=vss}
N 4160 480 4560 480 {lab=vss}
N 4560 480 5080 480 {lab=vss}
N 5080 480 5280 480 {lab=vss}
N 5280 480 5480 480 {lab=vss}
N 5480 480 5680 480 {lab=vss}
N 5680 480 5880 480 {lab=vss}
N 5880 480 6080 480 {lab=vss}
N 6080 480 6280 480 {lab=vss}
C {iopin.sym} 20 -540 0 1 {name=p1 lab=vdd}
C {ipin.sym} 20 -480 0 0 {name=p2 lab=pd}
C {ipin.sym} 3420 -80 0 1 {name=p3 lab=pd_b}
C {opin.sym} 1260 -190 0 0 {name=p4 lab=irep}
C {iopin.sym} 3340 -210 0 0 {name=p5 lab=iladder}
C {opin.sym} 1960 -230 0 0 {name=p6 lab=vcas}
C {iopin.sym} 4180 -210 0 0 {name=p7 lab=itail_lo}
C {opin.sym} 1760 -230 0 0 {name=p8 lab=itail_hi}
C {iopin.sym} 20 480 0 1 {name=p9 lab=vss}
C {opin.sym} 3590 230 0 1 {name=p10 lab=ladder_drive}
C {ipin.sym} 3400 100 0 1 {name=p11 lab=sink_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -480 0 0 {name=MH w=4u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MSP w=2.8u l=0.7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 50 0 1 {name=MSN w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MST w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CST w=2u l=2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 326 -345 0 1 {name=l1 lab=vdd}
C {lab_wire.sym} 320 -120 0 0 {name=l2 lab=started}
C {lab_pin.sym} 546 -245 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 1 {name=MPA w=3.5u l=0.7u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -300 0 0 {name=MPB w=3.5u l=0.7u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -180 0 0 {name=MSW w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 1 {name=MNS w=5.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -40 0 0 {name=MNC w=44u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 1 {name=MNA w=11u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MNB w=88u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 210 0 0 {name=R1A w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 960 310 0 0 {name=R1B w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/rppd.sym} 960 410 0 0 {name=R1C w=1u l=81u m=1 model=rppd body=vss spiceprefix=X b=0}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 674 -345 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 966 -345 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 860 -370 0 1 {name=l6 lab=pgate}
C {lab_pin.sym} 900 -180 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 966 -225 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 960 -110 0 0 {name=l9 lab=cascode_drain}
C {lab_wire.sym} 680 -200 0 0 {name=l10 lab=stack}
C {lab_pin.sym} 674 5 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 966 5 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 620 50 0 0 {name=l13 lab=ngate}
C {lab_wire.sym} 960 40 0 0 {name=l14 lab=k_drain}
C {lab_pin.sym} 966 145 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 960 160 0 0 {name=l16 lab=k_source}
C {lab_wire.sym} 960 260 0 0 {name=l17 lab=r1_mid1}
C {lab_wire.sym} 960 360 0 0 {name=l18 lab=r1_mid2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -300 0 0 {name=MPREP w=8.4u l=0.7u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1166 -345 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -300 0 0 {name=MPLAD w=4.2u l=0.7u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1366 -345 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 0 {name=MPFEED w=4.2u l=0.7u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1566 -345 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -300 0 0 {name=MPTAIL w=3.5u l=0.7u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1766 -345 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -300 0 0 {name=MPCAS w=2.1u l=0.7u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1966 -345 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -300 0 0 {name=MPAMP w=0.7u l=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2166 -345 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -300 0 0 {name=MPBIAS w=0.7u l=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2366 -345 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2560 -200 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2660 -300 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_wire.sym} 420 -420 0 1 {name=l26 lab=vdd_gated}
C {lab_pin.sym} 1560 -230 0 1 {name=l27 lab=ladder_gate}
C {lab_pin.sym} 2160 -230 0 1 {name=l28 lab=amp_tail}
C {lab_pin.sym} 2360 -230 0 1 {name=l29 lab=ladder_cascode}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 100 0 1 {name=MNBIAS w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 100 0 0 {name=MNCREF w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 240 0 1 {name=MNREF w=12u l=2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 240 0 0 {name=MNOUT w=12u l=2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 100 0 1 {name=MNCOUT w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -20 0 1 {name=MNLS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -140 0 1 {name=MNLS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3160 340 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2840 -10 0 1 {name=l30 lab=ladder_cascode}
C {lab_pin.sym} 3080 -10 0 1 {name=l31 lab=ladder_gate}
C {lab_pin.sym} 3086 145 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 3040 170 0 0 {name=l33 lab=ladder_ref}
C {lab_wire.sym} 3320 -65 0 0 {name=l34 lab=ladder_switch}
C {lab_wire.sym} 3320 55 0 0 {name=l35 lab=ladder_top}
C {lab_wire.sym} 3320 175 0 0 {name=l36 lab=ladder_mid}
C {lab_pin.sym} 3314 -95 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 3314 25 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 3314 145 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 170 0 0 {name=MPIB w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 170 0 1 {name=MPIA w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 300 0 1 {name=MNLB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 300 0 0 {name=MNLA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3730 50 0 1 {name=l40 lab=amp_tail}
C {lab_pin.sym} 3900 170 0 1 {name=l41 lab=ladder_ref}
C {lab_pin.sym} 3626 125 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 3834 125 0 0 {name=l43 lab=vdd}
C {lab_wire.sym} 3840 230 0 1 {name=l44 lab=amp_mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 -140 0 0 {name=MNTS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 -20 0 0 {name=MNTS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 100 0 0 {name=MNTC w=5.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 240 0 0 {name=MNT w=11u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4160 -65 0 1 {name=l45 lab=tail_switch}
C {lab_wire.sym} 4160 55 0 1 {name=l46 lab=tail_top}
C {lab_wire.sym} 4160 175 0 1 {name=l47 lab=tail_mid}
C {lab_pin.sym} 4166 -95 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 4166 25 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 4166 145 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 4070 -80 0 0 {name=l51 lab=pd_b}
C {lab_pin.sym} 4090 100 0 0 {name=l52 lab=stack}
C {lab_pin.sym} 4090 240 0 0 {name=l53 lab=ngate}
C {sg13g2_pr/cap_cmim.sym} 4560 240 0 0 {name=CC w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4560 170 0 1 {name=l54 lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 300 0 0 {name=MCP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4840 240 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 4840 360 0 1 {name=l56 lab=pgate}
C {lab_pin.sym} 4770 300 0 0 {name=l57 lab=pd_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 300 0 0 {name=MCN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 240 0 1 {name=l58 lab=ngate}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 300 0 0 {name=MCS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 240 0 1 {name=l59 lab=stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 300 0 0 {name=MCK w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 240 0 1 {name=l60 lab=started}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 300 0 0 {name=MCL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 240 0 1 {name=l61 lab=ladder_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 5860 300 0 0 {name=MCB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5880 240 0 1 {name=l62 lab=ladder_cascode}
C {sg13g2_pr/sg13_lv_nmos.sym} 6060 300 0 0 {name=MCD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6080 240 0 1 {name=l63 lab=ladder_drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 6260 300 0 0 {name=MCV w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6280 240 0 1 {name=l64 lab=vcas}
C {lab_pin.sym} 5000 200 0 0 {name=l65 lab=pd}
