v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 -280 2 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -240 2 0 {name=p2 lab=vss}
C {iopin.sym} 5740 1760 0 0 {name=p3 lab=vdd_ctrl}
C {ipin.sym} 0 0 0 0 {name=p4 lab=pd_in}
C {ipin.sym} 0 360 0 0 {name=p5 lab=rst_n}
C {ipin.sym} 0 780 0 0 {name=p6 lab=clk}
C {opin.sym} 3560 1300 0 0 {name=p7 lab=clk_ctrl}
C {opin.sym} 5060 1780 0 0 {name=p8 lab=sleep}
C {ipin.sym} 1760 -30 0 0 {name=p9 lab=mode0}
C {ipin.sym} 1760 190 0 0 {name=p10 lab=mode1}
C {ipin.sym} 1760 410 0 0 {name=p11 lab=mode2}
C {ipin.sym} 0 700 0 0 {name=p12 lab=ready}
C {opin.sym} 2380 0 0 0 {name=p13 lab=mode_kept0}
C {opin.sym} 2380 220 0 0 {name=p14 lab=mode_kept1}
C {opin.sym} 2380 440 0 0 {name=p15 lab=mode_kept2}
C {opin.sym} 720 0 0 0 {name=p16 lab=pd}
C {opin.sym} 720 -100 0 0 {name=p17 lab=pd_b}
C {opin.sym} 5400 120 0 0 {name=p18 lab=sel0}
C {opin.sym} 5400 280 0 0 {name=p19 lab=sel1}
C {opin.sym} 5400 440 0 0 {name=p20 lab=sel2}
C {opin.sym} 5400 600 0 0 {name=p21 lab=sel3}
C {opin.sym} 5400 760 0 0 {name=p22 lab=sel4}
C {opin.sym} 5400 920 0 0 {name=p23 lab=sel5}
C {opin.sym} 5400 1080 0 0 {name=p24 lab=sel6}
C {opin.sym} 5400 1240 0 0 {name=p25 lab=sel7}
C {opin.sym} 5400 40 0 0 {name=p26 lab=sel_b0}
C {opin.sym} 5400 200 0 0 {name=p27 lab=sel_b1}
C {opin.sym} 5400 360 0 0 {name=p28 lab=sel_b2}
C {opin.sym} 5400 520 0 0 {name=p29 lab=sel_b3}
C {opin.sym} 5400 680 0 0 {name=p30 lab=sel_b4}
C {opin.sym} 5400 840 0 0 {name=p31 lab=sel_b5}
C {opin.sym} 5400 1000 0 0 {name=p32 lab=sel_b6}
C {opin.sym} 5400 1160 0 0 {name=p33 lab=sel_b7}
C {ipin.sym} 0 1400 0 0 {name=p34 lab=lo_in}
C {ipin.sym} 0 1620 0 0 {name=p35 lab=hi_in}
C {opin.sym} 720 1400 0 0 {name=p36 lab=lo}
C {opin.sym} 720 1620 0 0 {name=p37 lab=hi}
T {Power-domain control, mode keeper, tap decode and logic buffers, always on vdd.
Every gate is a low-leakage cell with long pMOS and stacked minimum nMOS.
Junction areas and perimeters are left at 0, so the PDK models compute them from w and ng.} 100 -420 0 0 0.25 0.25 {}
T {ANALOG POWER-DOWN} 100 -200 0 0 0.3 0.3 {}
N 100 -60 420 -60 {lab=vdd}
N 100 60 520 60 {lab=vss}
C {lab_pin.sym} 100 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 60 0 0 {name=l2 lab=vss}
C {xschem/logic_if_inv.sym} 200 0 0 0 {name=xpd_b}
C {xschem/logic_if_inv.sym} 420 0 0 0 {name=xpd}
C {sg13g2_pr/cap_cpara.sym} 300 30 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 30 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
N 0 0 160 0 {lab=pd_in}
N 240 0 380 0 {lab=pd_b}
N 340 0 340 -100 {lab=pd_b}
N 340 -100 720 -100 {lab=pd_b}
N 460 0 720 0 {lab=pd}
T {CW1 and CW2, about 200 um of wire to every block} 340 90 0 0 0.15 0.15 {}
T {OFF SIGNAL} 100 150 0 0 0.3 0.3 {}
T {off = pd OR NOT rst_n} 100 190 0 0 0.2 0.2 {}
N 100 300 620 300 {lab=vdd}
N 100 420 620 420 {lab=vss}
C {lab_pin.sym} 100 300 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 420 0 0 {name=l4 lab=vss}
C {xschem/logic_if_inv.sym} 200 360 0 0 {name=xrst_b}
C {xschem/logic_if_nor2.sym} 420 360 0 0 {name=xoff_b}
C {xschem/logic_if_inv.sym} 620 360 0 0 {name=xoff}
N 0 360 160 360 {lab=rst_n}
N 240 360 300 360 {lab=rst_b}
N 300 360 300 380 {lab=rst_b}
N 300 380 380 380 {lab=rst_b}
C {lab_wire.sym} 270 360 0 0 {name=w1 lab=rst_b}
N 40 0 40 260 {lab=pd_in}
N 40 260 340 260 {lab=pd_in}
N 340 260 340 340 {lab=pd_in}
N 340 340 380 340 {lab=pd_in}
N 470 360 580 360 {lab=off_b}
C {lab_wire.sym} 540 360 0 0 {name=w2 lab=off_b}
N 660 360 760 360 {lab=off}
C {lab_pin.sym} 760 360 0 1 {name=l5 lab=off}
T {KEEPER ENABLE} 420 550 0 0 0.3 0.3 {}
T {The clock enters through a NAND with off_b, so in power-down nothing on vdd toggles with it.
The request to open (clk low, ready and sleep low, not off) sets a latch that stays set for at least the delay of
en_late_b. An off edge that meets the clock's falling edge therefore either leaves the keeper shut
or opens it long enough to take the whole mode, never part of a move.} 420 590 0 0 0.2 0.2 {}
N 100 740 1220 740 {lab=vdd}
N 100 860 1300 860 {lab=vss}
C {lab_pin.sym} 100 740 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 100 860 0 0 {name=l7 lab=vss}
N 900 980 1220 980 {lab=vdd}
N 900 1100 1220 1100 {lab=vss}
C {lab_pin.sym} 900 980 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 900 1100 0 0 {name=l9 lab=vss}
C {xschem/logic_if_nand2.sym} 200 800 0 0 {name=xclk_n}
C {xschem/logic_if_nand3.sym} 440 800 0 0 {name=xrequest_b}
C {xschem/logic_if_inv.sym} 600 800 0 0 {name=xrequest}
C {xschem/logic_if_nor2.sym} 800 800 0 0 {name=xclose}
C {xschem/logic_if_nor2.sym} 1000 800 0 0 {name=xen}
C {xschem/logic_if_nor2.sym} 1000 1040 0 0 {name=xen_hold}
C {xschem/logic_if_inv.sym} 1220 800 0 0 {name=xen_late_b}
C {xschem/logic_if_inv.sym} 1220 1040 0 0 {name=xen_b}
C {sg13g2_pr/cap_cmim.sym} 1300 830 0 0 {name=CD w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
T {sets the delay of en_late_b,
the latch's least open time} 1320 880 0 0 0.15 0.15 {}
N 0 780 160 780 {lab=clk}
N 520 360 520 480 {lab=off_b}
N 520 480 120 480 {lab=off_b}
N 120 480 120 820 {lab=off_b}
N 120 820 160 820 {lab=off_b}
N 370 480 370 820 {lab=off_b}
N 370 820 400 820 {lab=off_b}
N 300 700 350 700 {lab=ready_ok}
N 350 700 350 800 {lab=ready_ok}
N 350 800 400 800 {lab=ready_ok}
C {lab_pin.sym} 300 700 0 0 {name=l100 lab=ready_ok}
N 250 800 300 800 {lab=clk_n}
N 300 800 300 780 {lab=clk_n}
N 300 780 400 780 {lab=clk_n}
C {lab_wire.sym} 280 800 0 0 {name=w3 lab=clk_n}
N 490 800 560 800 {lab=request_b}
C {lab_wire.sym} 530 800 0 0 {name=w4 lab=request_b}
N 640 800 700 800 {lab=request}
N 700 800 700 780 {lab=request}
N 700 780 760 780 {lab=request}
N 700 800 700 1020 {lab=request}
N 700 1020 960 1020 {lab=request}
C {lab_wire.sym} 700 960 0 1 {name=w5 lab=request}
N 760 820 740 820 {lab=en_late_b}
N 740 820 740 910 {lab=en_late_b}
C {lab_pin.sym} 740 910 3 0 {name=l10 lab=en_late_b}
N 850 800 900 800 {lab=close}
N 900 800 900 780 {lab=close}
N 900 780 960 780 {lab=close}
C {lab_wire.sym} 880 800 0 0 {name=w6 lab=close}
N 1050 800 1180 800 {lab=en}
N 1100 800 1100 1040 {lab=en}
N 1100 1040 1180 1040 {lab=en}
N 1100 940 930 940 {lab=en}
N 930 940 930 1060 {lab=en}
N 930 1060 960 1060 {lab=en}
N 1050 1040 1070 1040 {lab=en_hold}
N 1070 1040 1070 920 {lab=en_hold}
N 1070 920 940 920 {lab=en_hold}
N 940 920 940 820 {lab=en_hold}
N 940 820 960 820 {lab=en_hold}
C {lab_wire.sym} 1070 1010 0 1 {name=w7 lab=en_hold}
C {lab_pin.sym} 1140 700 0 1 {name=l11 lab=en}
N 1140 800 1140 700 {lab=en}
N 1260 800 1400 800 {lab=en_late_b}
C {lab_pin.sym} 1400 800 0 1 {name=l12 lab=en_late_b}
N 1260 1040 1400 1040 {lab=en_b}
C {lab_pin.sym} 1400 1040 0 1 {name=l13 lab=en_b}
T {LOGIC OUTPUTS} 100 1240 0 0 0.3 0.3 {}
N 100 1340 420 1340 {lab=vdd}
N 100 1460 520 1460 {lab=vss}
C {lab_pin.sym} 100 1340 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 100 1460 0 0 {name=l15 lab=vss}
C {xschem/logic_if_inv.sym} 200 1400 0 0 {name=xlo_b}
C {xschem/logic_if_inv.sym} 420 1400 0 0 {name=xlo}
N 0 1400 160 1400 {lab=lo_in}
N 240 1400 380 1400 {lab=lo_b}
C {lab_wire.sym} 320 1400 0 0 {name=w8 lab=lo_b}
N 460 1400 720 1400 {lab=lo}
N 100 1560 420 1560 {lab=vdd}
N 100 1680 520 1680 {lab=vss}
C {lab_pin.sym} 100 1560 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 100 1680 0 0 {name=l17 lab=vss}
C {xschem/logic_if_inv.sym} 200 1620 0 0 {name=xhi_b}
C {xschem/logic_if_inv.sym} 420 1620 0 0 {name=xhi}
N 0 1620 160 1620 {lab=hi_in}
N 240 1620 380 1620 {lab=hi_b}
C {lab_wire.sym} 320 1620 0 0 {name=w9 lab=hi_b}
N 460 1620 720 1620 {lab=hi}
C {sg13g2_pr/cap_cpara.sym} 520 1430 0 0 {name=CW24 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 1650 0 0 {name=CW25 model=cparasitic C=10f spiceprefix=X}
T {CW24 and CW25, about 100 um of wire to the controller} 340 1710 0 0 0.15 0.15 {}
T {MODE KEEPER} 1800 -200 0 0 0.3 0.3 {}
T {The data is the controller's mode ahead of the isolation,
so the keeper closes before it can change.} 1800 -160 0 0 0.2 0.2 {}
N 1840 -100 1840 430 {lab=en}
C {lab_pin.sym} 1840 -100 1 0 {name=l18 lab=en}
N 1860 -80 1860 450 {lab=en_b}
C {lab_pin.sym} 1860 -80 1 0 {name=l19 lab=en_b}
N 1880 -60 1880 470 {lab=rst_n}
C {lab_pin.sym} 1880 -60 1 0 {name=l20 lab=rst_n}
N 1950 -60 2100 -60 {lab=vdd}
N 1950 60 2220 60 {lab=vss}
C {lab_pin.sym} 1950 -60 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1950 60 0 0 {name=l22 lab=vss}
C {xschem/logic_if_keep.sym} 2100 0 0 0 {name=xkeep0}
N 1760 -30 2040 -30 {lab=mode0}
N 1840 -10 2040 -10 {lab=en}
N 1860 10 2040 10 {lab=en_b}
N 1880 30 2040 30 {lab=rst_n}
N 2160 0 2380 0 {lab=mode_kept0}
C {sg13g2_pr/cap_cpara.sym} 2220 30 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
N 1950 160 2100 160 {lab=vdd}
N 1950 280 2220 280 {lab=vss}
C {lab_pin.sym} 1950 160 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1950 280 0 0 {name=l24 lab=vss}
C {xschem/logic_if_keep.sym} 2100 220 0 0 {name=xkeep1}
N 1760 190 2040 190 {lab=mode1}
N 1840 210 2040 210 {lab=en}
N 1860 230 2040 230 {lab=en_b}
N 1880 250 2040 250 {lab=rst_n}
N 2160 220 2380 220 {lab=mode_kept1}
C {sg13g2_pr/cap_cpara.sym} 2220 250 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
N 1950 380 2100 380 {lab=vdd}
N 1950 500 2220 500 {lab=vss}
C {lab_pin.sym} 1950 380 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1950 500 0 0 {name=l26 lab=vss}
C {xschem/logic_if_keep.sym} 2100 440 0 0 {name=xkeep2}
N 1760 410 2040 410 {lab=mode2}
N 1840 430 2040 430 {lab=en}
N 1860 450 2040 450 {lab=en_b}
N 1880 470 2040 470 {lab=rst_n}
N 2160 440 2380 440 {lab=mode_kept2}
C {sg13g2_pr/cap_cpara.sym} 2220 470 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {CW3 to CW5, wire to the controller} 2250 520 0 0 0.15 0.15 {}
T {LATE OFF} 1800 610 0 0 0.3 0.3 {}
T {Late off is taken after the keeper's enable has fallen and stayed low, and while both off and
a delayed copy of it are high, so a latch set by a request that met the off edge has settled
before sleep can clear the mode. A pd pulse shorter than the delay leaves the controller running.
Isolation, clock stop, sleep and the header follow late off.} 1800 650 0 0 0.2 0.2 {}
N 1920 800 2560 800 {lab=vdd}
N 1920 920 2560 920 {lab=vss}
C {lab_pin.sym} 1920 800 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1920 920 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 830 0 0 {name=MPOD w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 890 0 0 {name=MNOD w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 830 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2040 890 0 1 {name=l30 lab=vss}
N 2000 830 2000 890 {lab=off}
N 1860 860 2000 860 {lab=off}
C {lab_pin.sym} 1860 860 0 0 {name=l31 lab=off}
C {sg13g2_pr/cap_cmim.sym} 2240 890 0 0 {name=COD w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
T {long MNOD and COD slow
the fall of off_slow_b} 2080 940 0 0 0.15 0.15 {}
C {xschem/logic_if_nor2.sym} 2360 860 0 0 {name=xoff_both}
N 2040 860 2300 860 {lab=off_slow_b}
N 2300 860 2300 880 {lab=off_slow_b}
N 2300 880 2320 880 {lab=off_slow_b}
N 2290 840 2320 840 {lab=off_b}
C {lab_pin.sym} 2290 840 0 0 {name=l101 lab=off_b}
C {lab_wire.sym} 2200 860 0 0 {name=w10 lab=off_slow_b}
C {xschem/logic_if_nand3.sym} 2560 860 0 0 {name=xoff_late_b}
N 2410 860 2460 860 {lab=off_both}
N 2460 860 2460 840 {lab=off_both}
N 2460 840 2520 840 {lab=off_both}
C {lab_wire.sym} 2440 860 0 0 {name=w11 lab=off_both}
N 2420 960 2490 960 {lab=en_b}
N 2490 960 2490 860 {lab=en_b}
N 2490 860 2520 860 {lab=en_b}
C {lab_pin.sym} 2420 960 0 0 {name=l32 lab=en_b}
N 2420 1000 2500 1000 {lab=en_late_b}
N 2500 1000 2500 880 {lab=en_late_b}
N 2500 880 2520 880 {lab=en_late_b}
C {lab_pin.sym} 2420 1000 0 0 {name=l33 lab=en_late_b}
N 2610 860 2660 860 {lab=off_late_b}
N 2660 860 2660 980 {lab=off_late_b}
N 2660 980 2860 980 {lab=off_late_b}
C {lab_pin.sym} 2860 980 0 1 {name=l34 lab=off_late_b}
T {CLOCK STOP} 1800 1050 0 0 0.3 0.3 {}
T {run changes only while clk is low, and clk_ctrl rises only after the keeper's enable has fallen.
Once run is low in power-down the latch is shut, so the running clock toggles nothing on vdd.} 1800 1090 0 0 0.2 0.2 {}
N 1950 1240 3300 1240 {lab=vdd}
N 1950 1360 3200 1360 {lab=vss}
C {lab_pin.sym} 1950 1240 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1950 1360 0 0 {name=l37 lab=vss}
N 2680 1460 2600 1460 {lab=vdd}
N 2680 1580 2600 1580 {lab=vss}
C {lab_pin.sym} 2680 1460 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2680 1580 0 1 {name=l39 lab=vss}
C {xschem/logic_if_nor2.sym} 2000 1300 0 0 {name=xstopped}
C {xschem/logic_if_nor2.sym} 2200 1300 0 0 {name=xopen}
C {xschem/logic_if_inv.sym} 2400 1300 0 0 {name=xopen_b}
C {xschem/logic_if_cinv.sym} 2600 1300 0 0 {name=xrun_in}
C {xschem/logic_if_inv.sym} 2800 1300 0 0 {name=xrun}
C {xschem/logic_if_cinv.sym} 2600 1520 0 0 {name=xrun_hold}
C {xschem/logic_if_nand3.sym} 3100 1300 0 0 {name=xclk_ctrl_b}
C {lab_pin.sym} 1800 1320 0 0 {name=l40 lab=off_late_b}
N 1800 1320 1960 1320 {lab=off_late_b}
N 1860 1320 1860 1440 {lab=off_late_b}
N 1860 1440 2520 1440 {lab=off_late_b}
N 2520 1440 2520 1300 {lab=off_late_b}
N 2520 1300 2560 1300 {lab=off_late_b}
N 2050 1300 2100 1300 {lab=stopped}
N 2100 1300 2100 1280 {lab=stopped}
N 2100 1280 2160 1280 {lab=stopped}
C {lab_wire.sym} 2080 1300 0 0 {name=w12 lab=stopped}
C {lab_pin.sym} 2120 1320 0 0 {name=l41 lab=clk}
N 2120 1320 2160 1320 {lab=clk}
N 2250 1300 2360 1300 {lab=open}
C {lab_wire.sym} 2330 1300 0 0 {name=w13 lab=open}
N 2300 1300 2300 1400 {lab=open}
N 2300 1400 2500 1400 {lab=open}
N 2500 1320 2500 1500 {lab=open}
N 2500 1500 2560 1500 {lab=open}
N 2500 1320 2560 1320 {lab=open}
N 2440 1300 2480 1300 {lab=open_b}
N 2480 1300 2480 1280 {lab=open_b}
N 2480 1280 2560 1280 {lab=open_b}
C {lab_wire.sym} 2480 1290 0 1 {name=w14 lab=open_b}
N 2460 1300 2460 1540 {lab=open_b}
N 2460 1540 2560 1540 {lab=open_b}
N 2640 1300 2760 1300 {lab=run_x}
C {lab_wire.sym} 2730 1300 0 0 {name=w15 lab=run_x}
N 2640 1520 2700 1520 {lab=run_x}
N 2700 1520 2700 1300 {lab=run_x}
N 2840 1300 2900 1300 {lab=run}
N 2900 1300 2900 1320 {lab=run}
N 2900 1320 3060 1320 {lab=run}
C {lab_wire.sym} 2870 1300 0 0 {name=w16 lab=run}
N 2880 1300 2880 1620 {lab=run}
N 2880 1620 2520 1620 {lab=run}
N 2520 1620 2520 1520 {lab=run}
N 2520 1520 2560 1520 {lab=run}
N 2880 1300 2880 1200 {lab=run}
N 2880 1200 1890 1200 {lab=run}
N 1890 1200 1890 1280 {lab=run}
N 1890 1280 1960 1280 {lab=run}
C {lab_pin.sym} 3000 1280 0 0 {name=l42 lab=clk}
N 3000 1280 3060 1280 {lab=clk}
C {lab_pin.sym} 3000 1300 0 0 {name=l43 lab=en_b}
N 3000 1300 3060 1300 {lab=en_b}
N 3150 1300 3260 1300 {lab=clk_ctrl_b}
C {lab_wire.sym} 3200 1300 0 0 {name=w17 lab=clk_ctrl_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 1270 0 0 {name=MPC w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1330 0 0 {name=MNCA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1430 0 0 {name=MNCB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 1270 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 3300 1330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3300 1430 0 1 {name=l46 lab=vss}
N 3260 1270 3260 1430 {lab=clk_ctrl_b}
N 3300 1360 3300 1400 {lab=clk_ctrl_s}
C {lab_wire.sym} 3300 1380 0 1 {name=w18 lab=clk_ctrl_s}
N 3200 1360 3200 1460 {lab=vss}
N 3200 1460 3440 1460 {lab=vss}
N 3440 1460 3440 1360 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3440 1330 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
N 3300 1300 3560 1300 {lab=clk_ctrl}
T {drives the controller's clock
input, wider than a gate cell} 3340 1190 0 0 0.15 0.15 {}
T {ISOLATION AND TAP SOURCE} 3700 -250 0 0 0.3 0.3 {}
T {The taps follow the controller's mode while ready is high and off is low,
and the kept mode otherwise.} 3700 -210 0 0 0.2 0.2 {}
N 3830 -60 4100 -60 {lab=vdd}
N 3830 60 4100 60 {lab=vss}
C {lab_pin.sym} 3830 -60 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 3830 60 0 0 {name=l48 lab=vss}
C {xschem/logic_if_nand2.sym} 3900 0 0 0 {name=xlive_b}
C {xschem/logic_if_inv.sym} 4100 0 0 0 {name=xlive}
C {lab_pin.sym} 3780 -20 0 0 {name=l49 lab=ready}
N 3780 -20 3860 -20 {lab=ready}
C {lab_pin.sym} 3780 20 0 0 {name=l50 lab=off_late_b}
N 3780 20 3860 20 {lab=off_late_b}
N 3950 0 4060 0 {lab=live_b}
N 4020 0 4020 1240 {lab=live_b}
C {lab_wire.sym} 3990 0 0 0 {name=w19 lab=live_b}
N 4140 0 4180 0 {lab=live}
N 4180 0 4180 100 {lab=live}
N 4180 100 4000 100 {lab=live}
N 4000 100 4000 1060 {lab=live}
C {lab_wire.sym} 4160 0 0 0 {name=w20 lab=live}
N 4560 180 4100 180 {lab=vdd}
N 4560 300 4100 300 {lab=vss}
C {lab_pin.sym} 4560 180 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 4560 300 0 1 {name=l52 lab=vss}
N 4160 360 4100 360 {lab=vdd}
N 4160 480 4100 480 {lab=vss}
C {lab_pin.sym} 4160 360 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 4160 480 0 1 {name=l54 lab=vss}
C {xschem/logic_if_nand2.sym} 4100 240 0 0 {name=xiso0}
C {xschem/logic_if_nand2.sym} 4100 420 0 0 {name=xkept0}
C {xschem/logic_if_nand2.sym} 4320 240 0 0 {name=xtap0}
C {xschem/logic_if_inv.sym} 4500 240 0 0 {name=xtap_b0}
C {lab_pin.sym} 3920 220 0 0 {name=l55 lab=mode0}
N 3920 220 4060 220 {lab=mode0}
C {lab_pin.sym} 3920 400 0 0 {name=l56 lab=mode_kept0}
N 3920 400 4060 400 {lab=mode_kept0}
N 4000 260 4060 260 {lab=live}
N 4020 440 4060 440 {lab=live_b}
N 4150 240 4200 240 {lab=iso0}
N 4200 240 4200 220 {lab=iso0}
N 4200 220 4280 220 {lab=iso0}
C {lab_wire.sym} 4180 240 0 0 {name=w21 lab=iso0}
N 4150 420 4220 420 {lab=kept_b0}
N 4220 420 4220 260 {lab=kept_b0}
N 4220 260 4280 260 {lab=kept_b0}
C {lab_wire.sym} 4220 380 0 1 {name=w22 lab=kept_b0}
N 4370 240 4460 240 {lab=tap0}
C {lab_wire.sym} 4440 240 0 0 {name=w23 lab=tap0}
N 4400 240 4400 150 {lab=tap0}
N 4400 150 4810 150 {lab=tap0}
N 4540 240 4780 240 {lab=tap_b0}
C {lab_wire.sym} 4600 240 0 0 {name=w24 lab=tap_b0}
N 4560 580 4100 580 {lab=vdd}
N 4560 700 4100 700 {lab=vss}
C {lab_pin.sym} 4560 580 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 4560 700 0 1 {name=l58 lab=vss}
N 4160 760 4100 760 {lab=vdd}
N 4160 880 4100 880 {lab=vss}
C {lab_pin.sym} 4160 760 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 4160 880 0 1 {name=l60 lab=vss}
C {xschem/logic_if_nand2.sym} 4100 640 0 0 {name=xiso1}
C {xschem/logic_if_nand2.sym} 4100 820 0 0 {name=xkept1}
C {xschem/logic_if_nand2.sym} 4320 640 0 0 {name=xtap1}
C {xschem/logic_if_inv.sym} 4500 640 0 0 {name=xtap_b1}
C {lab_pin.sym} 3920 620 0 0 {name=l61 lab=mode1}
N 3920 620 4060 620 {lab=mode1}
C {lab_pin.sym} 3920 800 0 0 {name=l62 lab=mode_kept1}
N 3920 800 4060 800 {lab=mode_kept1}
N 4000 660 4060 660 {lab=live}
N 4020 840 4060 840 {lab=live_b}
N 4150 640 4200 640 {lab=iso1}
N 4200 640 4200 620 {lab=iso1}
N 4200 620 4280 620 {lab=iso1}
C {lab_wire.sym} 4180 640 0 0 {name=w25 lab=iso1}
N 4150 820 4220 820 {lab=kept_b1}
N 4220 820 4220 660 {lab=kept_b1}
N 4220 660 4280 660 {lab=kept_b1}
C {lab_wire.sym} 4220 780 0 1 {name=w26 lab=kept_b1}
N 4370 640 4460 640 {lab=tap1}
C {lab_wire.sym} 4440 640 0 0 {name=w27 lab=tap1}
N 4400 640 4400 550 {lab=tap1}
N 4400 550 4750 550 {lab=tap1}
N 4540 640 4720 640 {lab=tap_b1}
C {lab_wire.sym} 4600 640 0 0 {name=w28 lab=tap_b1}
N 4560 980 4100 980 {lab=vdd}
N 4560 1100 4100 1100 {lab=vss}
C {lab_pin.sym} 4560 980 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 4560 1100 0 1 {name=l64 lab=vss}
N 4160 1160 4100 1160 {lab=vdd}
N 4160 1280 4100 1280 {lab=vss}
C {lab_pin.sym} 4160 1160 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 4160 1280 0 1 {name=l66 lab=vss}
C {xschem/logic_if_nand2.sym} 4100 1040 0 0 {name=xiso2}
C {xschem/logic_if_nand2.sym} 4100 1220 0 0 {name=xkept2}
C {xschem/logic_if_nand2.sym} 4320 1040 0 0 {name=xtap2}
C {xschem/logic_if_inv.sym} 4500 1040 0 0 {name=xtap_b2}
C {lab_pin.sym} 3920 1020 0 0 {name=l67 lab=mode2}
N 3920 1020 4060 1020 {lab=mode2}
C {lab_pin.sym} 3920 1200 0 0 {name=l68 lab=mode_kept2}
N 3920 1200 4060 1200 {lab=mode_kept2}
N 4000 1060 4060 1060 {lab=live}
N 4020 1240 4060 1240 {lab=live_b}
N 4150 1040 4200 1040 {lab=iso2}
N 4200 1040 4200 1020 {lab=iso2}
N 4200 1020 4280 1020 {lab=iso2}
C {lab_wire.sym} 4180 1040 0 0 {name=w29 lab=iso2}
N 4150 1220 4220 1220 {lab=kept_b2}
N 4220 1220 4220 1060 {lab=kept_b2}
N 4220 1060 4280 1060 {lab=kept_b2}
C {lab_wire.sym} 4220 1180 0 1 {name=w30 lab=kept_b2}
N 4370 1040 4460 1040 {lab=tap2}
C {lab_wire.sym} 4440 1040 0 0 {name=w31 lab=tap2}
N 4400 1040 4400 950 {lab=tap2}
N 4400 950 4690 950 {lab=tap2}
N 4540 1040 4660 1040 {lab=tap_b2}
C {lab_wire.sym} 4600 1040 0 0 {name=w32 lab=tap_b2}
T {TAP DECODE} 4960 -250 0 0 0.3 0.3 {}
N 5300 60 4960 60 {lab=vdd}
N 5300 180 4960 180 {lab=vss}
C {lab_pin.sym} 5300 60 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 5300 180 0 1 {name=l70 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 120 0 0 {name=xdec0}
C {xschem/logic_if_inv.sym} 5160 120 0 0 {name=xsel0}
N 4660 100 4920 100 {lab=tap_b2}
N 4720 120 4920 120 {lab=tap_b1}
N 4780 140 4920 140 {lab=tap_b0}
N 5010 120 5120 120 {lab=sel_b0}
N 5090 120 5090 40 {lab=sel_b0}
N 5090 40 5400 40 {lab=sel_b0}
N 5200 120 5400 120 {lab=sel0}
C {sg13g2_pr/cap_cpara.sym} 5060 150 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 150 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
N 5300 220 4960 220 {lab=vdd}
N 5300 340 4960 340 {lab=vss}
C {lab_pin.sym} 5300 220 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 5300 340 0 1 {name=l72 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 280 0 0 {name=xdec1}
C {xschem/logic_if_inv.sym} 5160 280 0 0 {name=xsel1}
N 4660 260 4920 260 {lab=tap_b2}
N 4720 280 4920 280 {lab=tap_b1}
N 4810 300 4920 300 {lab=tap0}
N 5010 280 5120 280 {lab=sel_b1}
N 5090 280 5090 200 {lab=sel_b1}
N 5090 200 5400 200 {lab=sel_b1}
N 5200 280 5400 280 {lab=sel1}
C {sg13g2_pr/cap_cpara.sym} 5060 310 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 310 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
N 5300 380 4960 380 {lab=vdd}
N 5300 500 4960 500 {lab=vss}
C {lab_pin.sym} 5300 380 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 5300 500 0 1 {name=l74 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 440 0 0 {name=xdec2}
C {xschem/logic_if_inv.sym} 5160 440 0 0 {name=xsel2}
N 4660 420 4920 420 {lab=tap_b2}
N 4750 440 4920 440 {lab=tap1}
N 4780 460 4920 460 {lab=tap_b0}
N 5010 440 5120 440 {lab=sel_b2}
N 5090 440 5090 360 {lab=sel_b2}
N 5090 360 5400 360 {lab=sel_b2}
N 5200 440 5400 440 {lab=sel2}
C {sg13g2_pr/cap_cpara.sym} 5060 470 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 470 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
N 5300 540 4960 540 {lab=vdd}
N 5300 660 4960 660 {lab=vss}
C {lab_pin.sym} 5300 540 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 5300 660 0 1 {name=l76 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 600 0 0 {name=xdec3}
C {xschem/logic_if_inv.sym} 5160 600 0 0 {name=xsel3}
N 4660 580 4920 580 {lab=tap_b2}
N 4750 600 4920 600 {lab=tap1}
N 4810 620 4920 620 {lab=tap0}
N 5010 600 5120 600 {lab=sel_b3}
N 5090 600 5090 520 {lab=sel_b3}
N 5090 520 5400 520 {lab=sel_b3}
N 5200 600 5400 600 {lab=sel3}
C {sg13g2_pr/cap_cpara.sym} 5060 630 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 630 0 0 {name=CW14 model=cparasitic C=10f spiceprefix=X}
N 5300 700 4960 700 {lab=vdd}
N 5300 820 4960 820 {lab=vss}
C {lab_pin.sym} 5300 700 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 5300 820 0 1 {name=l78 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 760 0 0 {name=xdec4}
C {xschem/logic_if_inv.sym} 5160 760 0 0 {name=xsel4}
N 4690 740 4920 740 {lab=tap2}
N 4720 760 4920 760 {lab=tap_b1}
N 4780 780 4920 780 {lab=tap_b0}
N 5010 760 5120 760 {lab=sel_b4}
N 5090 760 5090 680 {lab=sel_b4}
N 5090 680 5400 680 {lab=sel_b4}
N 5200 760 5400 760 {lab=sel4}
C {sg13g2_pr/cap_cpara.sym} 5060 790 0 0 {name=CW15 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 790 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
N 5300 860 4960 860 {lab=vdd}
N 5300 980 4960 980 {lab=vss}
C {lab_pin.sym} 5300 860 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 5300 980 0 1 {name=l80 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 920 0 0 {name=xdec5}
C {xschem/logic_if_inv.sym} 5160 920 0 0 {name=xsel5}
N 4690 900 4920 900 {lab=tap2}
N 4720 920 4920 920 {lab=tap_b1}
N 4810 940 4920 940 {lab=tap0}
N 5010 920 5120 920 {lab=sel_b5}
N 5090 920 5090 840 {lab=sel_b5}
N 5090 840 5400 840 {lab=sel_b5}
N 5200 920 5400 920 {lab=sel5}
C {sg13g2_pr/cap_cpara.sym} 5060 950 0 0 {name=CW17 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 950 0 0 {name=CW18 model=cparasitic C=10f spiceprefix=X}
N 5300 1020 4960 1020 {lab=vdd}
N 5300 1140 4960 1140 {lab=vss}
C {lab_pin.sym} 5300 1020 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 5300 1140 0 1 {name=l82 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 1080 0 0 {name=xdec6}
C {xschem/logic_if_inv.sym} 5160 1080 0 0 {name=xsel6}
N 4690 1060 4920 1060 {lab=tap2}
N 4750 1080 4920 1080 {lab=tap1}
N 4780 1100 4920 1100 {lab=tap_b0}
N 5010 1080 5120 1080 {lab=sel_b6}
N 5090 1080 5090 1000 {lab=sel_b6}
N 5090 1000 5400 1000 {lab=sel_b6}
N 5200 1080 5400 1080 {lab=sel6}
C {sg13g2_pr/cap_cpara.sym} 5060 1110 0 0 {name=CW19 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 1110 0 0 {name=CW20 model=cparasitic C=10f spiceprefix=X}
N 5300 1180 4960 1180 {lab=vdd}
N 5300 1300 4960 1300 {lab=vss}
C {lab_pin.sym} 5300 1180 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 5300 1300 0 1 {name=l84 lab=vss}
C {xschem/logic_if_nand3.sym} 4960 1240 0 0 {name=xdec7}
C {xschem/logic_if_inv.sym} 5160 1240 0 0 {name=xsel7}
N 4690 1220 4920 1220 {lab=tap2}
N 4750 1240 4920 1240 {lab=tap1}
N 4810 1260 4920 1260 {lab=tap0}
N 5010 1240 5120 1240 {lab=sel_b7}
N 5090 1240 5090 1160 {lab=sel_b7}
N 5090 1160 5400 1160 {lab=sel_b7}
N 5200 1240 5400 1240 {lab=sel7}
C {sg13g2_pr/cap_cpara.sym} 5060 1270 0 0 {name=CW21 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5260 1270 0 0 {name=CW22 model=cparasitic C=10f spiceprefix=X}
N 4660 100 4660 1040 {lab=tap_b2}
N 4690 740 4690 1220 {lab=tap2}
N 4720 120 4720 920 {lab=tap_b1}
N 4750 440 4750 1240 {lab=tap1}
N 4780 140 4780 1100 {lab=tap_b0}
N 4810 150 4810 1260 {lab=tap0}
T {CW7 to CW22, wire to the ladder} 5080 1330 0 0 0.15 0.15 {}
T {SLEEP} 3700 1440 0 0 0.3 0.3 {}
T {sleep rises with off_late and falls once vdd_ctrl is up, because the pull-down of good_b is long
and loaded (about 30 ns at tt, several times the header's ramp of vdd_ctrl). vdd_ctrl is sensed
only while off_late_b is high, so a collapsed domain draws no crossover current.} 3700 1480 0 0 0.2 0.2 {}
N 3850 1700 5400 1700 {lab=vdd}
N 3850 2000 5540 2000 {lab=vss}
C {lab_pin.sym} 3850 1700 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 3850 2000 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 1730 0 0 {name=MPG1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 1830 0 0 {name=MNG1 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 1930 0 0 {name=MNG2 w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 1730 0 0 {name=MPG2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 1730 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 4000 1830 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 4000 1930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 4300 1730 0 1 {name=l90 lab=vdd}
N 3960 1730 3960 1830 {lab=off_late_b}
N 3900 1780 3960 1780 {lab=off_late_b}
C {lab_pin.sym} 3900 1780 0 0 {name=l91 lab=off_late_b}
N 3900 1930 3960 1930 {lab=vdd_ctrl}
C {lab_pin.sym} 3900 1930 0 0 {name=l92 lab=vdd_ctrl}
N 4200 1730 4260 1730 {lab=vdd_ctrl}
C {lab_pin.sym} 4200 1730 0 0 {name=l93 lab=vdd_ctrl}
N 4000 1760 4000 1800 {lab=good_b}
N 4300 1760 4300 1780 {lab=good_b}
N 4000 1780 4580 1780 {lab=good_b}
C {lab_wire.sym} 4360 1780 0 0 {name=w33 lab=good_b}
N 4000 1860 4000 1900 {lab=good_s}
C {lab_wire.sym} 4000 1880 0 1 {name=w34 lab=good_s}
N 4000 1960 4000 2000 {lab=vss}
T {short, so sleep rises
at once with off_late} 4100 1660 0 0 0.15 0.15 {}
T {4 um and CG: sleep follows the
ramp of vdd_ctrl with a margin} 4110 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4420 1810 0 0 {name=CG w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
N 4420 1840 4420 2000 {lab=vss}
C {xschem/logic_if_inv.sym} 4620 1780 0 0 {name=xsleep_b}
C {xschem/logic_if_inv.sym} 4820 1780 0 0 {name=xsleep}
N 4620 1720 4620 1700 {lab=vdd}
N 4620 1840 4620 2000 {lab=vss}
N 4820 1720 4820 1700 {lab=vdd}
N 4820 1840 4820 2000 {lab=vss}
N 4660 1780 4780 1780 {lab=sleep_b}
C {lab_wire.sym} 4740 1780 0 0 {name=w35 lab=sleep_b}
N 4860 1780 5060 1780 {lab=sleep}
C {sg13g2_pr/cap_cpara.sym} 4940 1810 0 0 {name=CW23 model=cparasitic C=10f spiceprefix=X}
N 4940 1840 4940 2000 {lab=vss}
T {CW23, wire to the controller} 4960 1880 0 0 0.15 0.15 {}
T {HEADER OF VDD_CTRL} 5260 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 1730 0 0 {name=MH w=32u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5400 1730 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 1500 0 0 {name=MPHG w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5120 1590 0 0 {name=MNHG w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 1470 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 5140 1500 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 5140 1620 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 5140 1590 0 1 {name=l98 lab=vss}
N 5140 1530 5140 1560 {lab=header_gate}
N 5100 1500 5100 1590 {lab=off_late_b}
N 5060 1545 5100 1545 {lab=off_late_b}
C {lab_pin.sym} 5060 1545 0 0 {name=l99 lab=off_late_b}
N 5140 1545 5240 1545 {lab=header_gate}
N 5240 1545 5240 1730 {lab=header_gate}
N 5240 1730 5360 1730 {lab=header_gate}
C {lab_wire.sym} 5300 1730 0 0 {name=w36 lab=header_gate}
T {long nMOS: vdd_ctrl ramps over tens of ns, no surge from vdd} 4960 1400 0 0 0.15 0.15 {}
N 5400 1760 5740 1760 {lab=vdd_ctrl}
C {sg13g2_pr/cap_cmim.sym} 5540 1790 0 0 {name=CH w=63.2u l=63.2u m=1 model=cap_cmim spiceprefix=X}
N 5540 1820 5540 2000 {lab=vss}
T {thick oxide, 0.3 nA off at ff_hot with the full supply across it,
58 uA at a 50 mV drop at ss_cold, so vdd_ctrl comes up in about 60 ns} 5260 1640 0 0 0.15 0.15 {}
T {6 pF, carries the controller's
clock-edge current} 5560 1900 0 0 0.15 0.15 {}
T {READY GATE} 5960 520 0 0 0.3 0.3 {}
T {The keeper's request waits while sleep is high, so a mode that sleep has cleared is never taken.} 5960 560 0 0 0.2 0.2 {}
N 5960 640 6300 640 {lab=vdd}
N 5960 760 6300 760 {lab=vss}
C {lab_pin.sym} 5960 640 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 5960 760 0 0 {name=l103 lab=vss}
C {xschem/logic_if_inv.sym} 6040 700 0 0 {name=xready_b}
C {xschem/logic_if_nor2.sym} 6200 700 0 0 {name=xready_ok}
N 5940 700 6000 700 {lab=ready}
C {lab_pin.sym} 5940 700 0 0 {name=l104 lab=ready}
N 6080 700 6120 700 {lab=ready_b}
N 6120 700 6120 680 {lab=ready_b}
N 6120 680 6160 680 {lab=ready_b}
N 6130 720 6160 720 {lab=sleep}
C {lab_pin.sym} 6130 720 0 0 {name=l105 lab=sleep}
N 6250 700 6320 700 {lab=ready_ok}
C {lab_pin.sym} 6320 700 0 1 {name=l106 lab=ready_ok}
C {lab_wire.sym} 6100 700 0 0 {name=w37 lab=ready_b}
