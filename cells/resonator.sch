v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
resonator.sch   tank capacitors, trims and negative-resistance pair
========================================================} -900 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -820 -600 0 0 {name=p1 lab=tankp}
C {iopin.sym} -820 -570 0 0 {name=p2 lab=tankn}
C {iopin.sym} -820 -540 0 0 {name=p3 lab=ib}
C {ipin.sym} -780 -510 0 0 {name=p4 lab=on}
C {ipin.sym} -780 -480 0 0 {name=p5 lab=ctrim0}
C {ipin.sym} -780 -450 0 0 {name=p6 lab=ctrim1}
C {ipin.sym} -780 -420 0 0 {name=p7 lab=ctrim2}
C {ipin.sym} -780 -390 0 0 {name=p8 lab=ctrim3}
C {ipin.sym} -780 -360 0 0 {name=p9 lab=gtrim0}
C {ipin.sym} -780 -330 0 0 {name=p10 lab=gtrim1}
C {ipin.sym} -780 -300 0 0 {name=p11 lab=gtrim2}
C {iopin.sym} -820 -270 0 0 {name=p12 lab=vdda}
C {iopin.sym} -820 -240 0 0 {name=p13 lab=vss}

T {fixed tank capacitance} -60 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C5 model=cap_cmim w=52.5e-6 l=52.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=tankn}
T {sets the peak at 250 MHz at ctrim = 7} 20 -600 0 0 0.2 0.2 {}

T {ctrim bank, binary} 260 -880 0 0 0.3 0.3 {}
T {Each bit is two cap_cmim in series with a floating switch between them, so the
switch sees half the tank swing and its Ron counts once. The rppd hold the switch
nodes at vss while the switch is open.} 260 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -700 0 0 {name=C6 model=cap_cmim w=22.42e-6 l=22.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 0 {name=l3 lab=tankp}
C {lab_pin.sym} 300 -670 0 0 {name=l4 lab=a0}
T {LSB, 0.75 pF per side, 0.9% in frequency} 320 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=M14 l=0.45u w=10u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l5 lab=a0}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=ctrim0}
C {lab_pin.sym} 420 -570 0 0 {name=l7 lab=b0}
C {lab_pin.sym} 420 -600 0 0 {name=l8 lab=vss}
T {Ron*C about 6 ps} 440 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=C7 model=cap_cmim w=22.42e-6 l=22.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l9 lab=tankn}
C {lab_pin.sym} 300 -470 0 0 {name=l10 lab=b0}
T {as C6} 320 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 -700 0 0 {name=R4 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -730 0 0 {name=l11 lab=a0}
C {lab_pin.sym} 550 -670 0 0 {name=l12 lab=vss}
T {100 kohm hold} 570 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 -500 0 0 {name=R5 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -530 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 550 -470 0 0 {name=l14 lab=vss}
T {100 kohm hold} 570 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 700 -700 0 0 {name=C8 model=cap_cmim w=22.42e-6 l=22.42e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 700 -730 0 0 {name=l15 lab=tankp}
C {lab_pin.sym} 700 -670 0 0 {name=l16 lab=a1}
T {2 LSB} 720 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -600 0 0 {name=M15 l=0.45u w=10u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 780 -600 0 0 {name=l18 lab=ctrim1}
C {lab_pin.sym} 820 -570 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 820 -600 0 0 {name=l20 lab=vss}
T {2x M14} 840 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=C9 model=cap_cmim w=22.42e-6 l=22.42e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=l21 lab=tankn}
C {lab_pin.sym} 700 -470 0 0 {name=l22 lab=b1}
T {2 LSB} 720 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -700 0 0 {name=R6 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -730 0 0 {name=l23 lab=a1}
C {lab_pin.sym} 950 -670 0 0 {name=l24 lab=vss}
T {100 kohm hold} 970 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -500 0 0 {name=R7 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -530 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 950 -470 0 0 {name=l26 lab=vss}
T {100 kohm hold} 970 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1100 -700 0 0 {name=C10 model=cap_cmim w=22.42e-6 l=22.42e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1100 -730 0 0 {name=l27 lab=tankp}
C {lab_pin.sym} 1100 -670 0 0 {name=l28 lab=a2}
T {4 LSB} 1120 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=M16 l=0.45u w=10u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l29 lab=a2}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 lab=ctrim2}
C {lab_pin.sym} 1220 -570 0 0 {name=l31 lab=b2}
C {lab_pin.sym} 1220 -600 0 0 {name=l32 lab=vss}
T {4x M14} 1240 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -500 0 0 {name=C11 model=cap_cmim w=22.42e-6 l=22.42e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1100 -530 0 0 {name=l33 lab=tankn}
C {lab_pin.sym} 1100 -470 0 0 {name=l34 lab=b2}
T {4 LSB} 1120 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 -700 0 0 {name=R8 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -730 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 1350 -670 0 0 {name=l36 lab=vss}
T {100 kohm hold} 1370 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 -500 0 0 {name=R9 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -530 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 1350 -470 0 0 {name=l38 lab=vss}
T {100 kohm hold} 1370 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1500 -700 0 0 {name=C12 model=cap_cmim w=22.42e-6 l=22.42e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l39 lab=tankp}
C {lab_pin.sym} 1500 -670 0 0 {name=l40 lab=a3}
T {8 LSB} 1520 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -600 0 0 {name=M17 l=0.45u w=10u ng=2 m=80 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l41 lab=a3}
C {lab_pin.sym} 1580 -600 0 0 {name=l42 lab=ctrim3}
C {lab_pin.sym} 1620 -570 0 0 {name=l43 lab=b3}
C {lab_pin.sym} 1620 -600 0 0 {name=l44 lab=vss}
T {8x M14} 1640 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -500 0 0 {name=C13 model=cap_cmim w=22.42e-6 l=22.42e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 0 {name=l45 lab=tankn}
C {lab_pin.sym} 1500 -470 0 0 {name=l46 lab=b3}
T {8 LSB} 1520 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 -700 0 0 {name=R10 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -730 0 0 {name=l47 lab=a3}
C {lab_pin.sym} 1750 -670 0 0 {name=l48 lab=vss}
T {100 kohm hold} 1770 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 -500 0 0 {name=R11 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -530 0 0 {name=l49 lab=b3}
C {lab_pin.sym} 1750 -470 0 0 {name=l50 lab=vss}
T {100 kohm hold} 1770 -500 0 0 0.2 0.2 {}

T {cross-coupled pair} -60 -260 0 0 0.3 0.3 {}
T {Each base sees the opposite tank node through a 1:5 capacitive divider, so the
pair stays linear at 50 mV of tank swing and its conductance follows 1/gm.} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 0 {name=l51 lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l52 lab=bp}
C {lab_pin.sym} 20 30 0 0 {name=l53 lab=tl}
C {lab_pin.sym} 20 0 0 0 {name=l54 lab=vss}
T {two Nx=10 per side, re small against 1/gm} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -30 0 0 {name=l55 lab=tankn}
C {lab_pin.sym} 380 0 0 0 {name=l56 lab=bn}
C {lab_pin.sym} 420 30 0 0 {name=l57 lab=tl}
C {lab_pin.sym} 420 0 0 0 {name=l58 lab=vss}
T {as Q1} 440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -150 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -180 0 0 {name=l59 lab=tankn}
C {lab_pin.sym} -200 -120 0 0 {name=l60 lab=bp}
T {0.5 pF series} -180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C2 model=cap_cmim w=34.64e-6 l=34.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l61 lab=bp}
C {lab_pin.sym} -200 130 0 0 {name=l62 lab=vss}
T {1.8 pF shunt, swamps Cpi} -180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l63 lab=tankp}
C {lab_pin.sym} 600 -120 0 0 {name=l64 lab=bn}
T {as C1} 620 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C4 model=cap_cmim w=34.64e-6 l=34.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l65 lab=bn}
C {lab_pin.sym} 600 130 0 0 {name=l66 lab=vss}
T {as C2} 620 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l67 lab=vbias}
C {lab_pin.sym} -400 30 0 0 {name=l68 lab=bp}
T {10 kohm, pole far below the tank} -380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l69 lab=vbias}
C {lab_pin.sym} 800 30 0 0 {name=l70 lab=bn}
T {as R1} 820 0 0 0 0.2 0.2 {}

T {base bias, vdda - 0.3 V} 940 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=R3 w=1e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 1000 -170 0 0 {name=l72 lab=vbias}
T {5 kohm, goes to vdda when off} 1020 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M1 l=1u w=4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l73 lab=vbias}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=gl}
C {lab_pin.sym} 1020 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l76 lab=vss}
T {3 units, 60 uA} 1040 10 0 0 0.2 0.2 {}

T {tail with gtrim, under a cascode} -60 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M2 l=1u w=4u ng=1 m=193 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l77 lab=td}
C {lab_pin.sym} 180 200 0 0 {name=l78 lab=gl}
C {lab_pin.sym} 220 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l80 lab=vss}
T {193 units, 3.6 mA at code 0 less the supply correction} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M4 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l81 lab=td}
C {lab_pin.sym} -20 300 0 0 {name=l82 lab=gtrim0}
C {lab_pin.sym} 20 330 0 0 {name=l83 lab=s0}
C {lab_pin.sym} 20 300 0 0 {name=l84 lab=vss}
T {bit switch} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=18.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l85 lab=s0}
C {lab_pin.sym} -20 400 0 0 {name=l86 lab=gl}
C {lab_pin.sym} 20 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l88 lab=vss}
T {4.7 units, under 2% of the loss per step at ff} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M6 l=0.45u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l89 lab=td}
C {lab_pin.sym} 280 300 0 0 {name=l90 lab=gtrim1}
C {lab_pin.sym} 320 330 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 320 300 0 0 {name=l92 lab=vss}
T {2x M4} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M5 l=1u w=18.8u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l93 lab=s1}
C {lab_pin.sym} 280 400 0 0 {name=l94 lab=gl}
C {lab_pin.sym} 320 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l96 lab=vss}
T {2x M3} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M8 l=0.45u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l97 lab=td}
C {lab_pin.sym} 580 300 0 0 {name=l98 lab=gtrim2}
C {lab_pin.sym} 620 330 0 0 {name=l99 lab=s2}
C {lab_pin.sym} 620 300 0 0 {name=l100 lab=vss}
T {4x M4} 640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M7 l=1u w=18.8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l101 lab=s2}
C {lab_pin.sym} 580 400 0 0 {name=l102 lab=gl}
C {lab_pin.sym} 620 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l104 lab=vss}
T {4x M3} 640 410 0 0 0.2 0.2 {}

T {bias line and enable} 840 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M9 l=1u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l105 lab=rd}
C {lab_pin.sym} 880 300 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 920 330 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l108 lab=vss}
T {10 units of 4u/1u, 0.35 V overdrive at 85 C} 940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l109 lab=ib}
C {lab_pin.sym} 1080 300 0 0 {name=l110 lab=on}
C {lab_pin.sym} 1120 330 0 0 {name=l111 lab=gl}
C {lab_pin.sym} 1120 300 0 0 {name=l112 lab=vss}
T {gate pass, carries no DC} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l113 lab=gl}
C {lab_pin.sym} 1280 300 0 0 {name=l114 lab=onb}
C {lab_pin.sym} 1320 330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l116 lab=vss}
T {tail gates to vss when off} 1340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 1480 100 0 0 {name=l118 lab=on}
C {lab_pin.sym} 1520 130 0 0 {name=l119 lab=onb}
C {lab_pin.sym} 1520 100 0 0 {name=l120 lab=vdda}
T {minimum inverter} 1540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l121 lab=onb}
C {lab_pin.sym} 1480 300 0 0 {name=l122 lab=on}
C {lab_pin.sym} 1520 330 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l124 lab=vss}
T {minimum inverter} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 170 -30 0 0 {name=l125 lab=tankp}
C {lab_pin.sym} 130 0 0 0 {name=l126 lab=bp}
C {lab_pin.sym} 170 30 0 0 {name=l127 lab=tl}
C {lab_pin.sym} 170 0 0 0 {name=l128 lab=vss}
T {as Q1} 190 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 570 -30 0 0 {name=l129 lab=tankn}
C {lab_pin.sym} 530 0 0 0 {name=l130 lab=bn}
C {lab_pin.sym} 570 30 0 0 {name=l131 lab=tl}
C {lab_pin.sym} 570 0 0 0 {name=l132 lab=vss}
T {as Q1} 590 -40 0 0 0.2 0.2 {}

T {cascodes} -60 520 0 0 0.3 0.3 {}
T {Both mirrors sit under cascodes on one gate line, so the tail drain no longer
follows vdda. The gate line is biased on its own from vdda through RC, because
a stacked diode cascode leaves triode at ss, -40 C and 2.25 V.} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MC l=0.45u w=10u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l133 lab=tl}
C {lab_pin.sym} 180 700 0 0 {name=l134 lab=vcas}
C {lab_pin.sym} 220 730 0 0 {name=l135 lab=td}
C {lab_pin.sym} 220 700 0 0 {name=l136 lab=vss}
T {20x MCR, same current density} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MCR l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l137 lab=ib}
C {lab_pin.sym} 480 700 0 0 {name=l138 lab=vcas}
C {lab_pin.sym} 520 730 0 0 {name=l139 lab=rd}
C {lab_pin.sym} 520 700 0 0 {name=l140 lab=vss}
T {wide, about 0.15 V overdrive} 540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 620 0 0 {name=MSW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 780 620 0 0 {name=l142 lab=onb}
C {lab_pin.sym} 820 650 0 0 {name=l143 lab=rc}
C {lab_pin.sym} 820 620 0 0 {name=l144 lab=vdda}
T {opens RC when off} 840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 760 0 0 {name=RC w=1e-6 l=430e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 730 0 0 {name=l145 lab=rc}
C {lab_pin.sym} 820 790 0 0 {name=l146 lab=vcas}
T {112 kohm, sets the supply slope of the correction} 840 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MCG l=32u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l147 lab=vcas}
C {lab_pin.sym} 980 900 0 0 {name=l148 lab=vcas}
C {lab_pin.sym} 1020 930 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l150 lab=vss}
T {long diode, vcas near 1.7 V, td above the mirror overdrive at 85 C} 1040 910 0 0 0.2 0.2 {}

T {supply correction} 1200 520 0 0 0.3 0.3 {}
T {The bias line itself rises about 2.2% from 2.25 to 2.75 V. MYC copies the RC
current, which rises with vdda, and takes it from the reference, so the tail
holds within about 0.3% over the supply range.} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=MYC l=24u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l151 lab=ib}
C {lab_pin.sym} 1280 900 0 0 {name=l152 lab=vcas}
C {lab_pin.sym} 1320 930 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1320 900 0 0 {name=l154 lab=vss}
T {1.5x the RC current, about 12 uA} 1340 910 0 0 0.2 0.2 {}

T {power-down clamps} -60 1000 0 0 0.3 0.3 {}
T {In power-down the pair bases are pulled to vdda and every bank node to vss, so
neither lags a supply ramp nor holds charge into the first conversion.} -60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1150 0 0 {name=MBP l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} -20 1150 0 0 {name=l156 lab=on}
C {lab_pin.sym} 20 1180 0 0 {name=l157 lab=bp}
C {lab_pin.sym} 20 1150 0 0 {name=l158 lab=vdda}
T {20 um, so the bases follow a 20 ns supply ramp and the pair stays near 1 V collector-emitter} 40 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1150 0 0 {name=MBN l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 0 {name=l159 lab=vdda}
C {lab_pin.sym} 280 1150 0 0 {name=l160 lab=on}
C {lab_pin.sym} 320 1180 0 0 {name=l161 lab=bn}
C {lab_pin.sym} 320 1150 0 0 {name=l162 lab=vdda}
T {as MBP} 340 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1150 0 0 {name=MR0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 0 {name=l163 lab=a0}
C {lab_pin.sym} 580 1150 0 0 {name=l164 lab=onb}
C {lab_pin.sym} 620 1180 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 620 1150 0 0 {name=l166 lab=vss}
T {small, bank junctions stay low} 640 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 1150 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1120 0 0 {name=l167 lab=b0}
C {lab_pin.sym} 830 1150 0 0 {name=l168 lab=onb}
C {lab_pin.sym} 870 1180 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 870 1150 0 0 {name=l170 lab=vss}
T {as MR0} 890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1150 0 0 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1120 0 0 {name=l171 lab=a1}
C {lab_pin.sym} 1080 1150 0 0 {name=l172 lab=onb}
C {lab_pin.sym} 1120 1180 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1120 1150 0 0 {name=l174 lab=vss}
T {small, bank junctions stay low} 1140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 1150 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1120 0 0 {name=l175 lab=b1}
C {lab_pin.sym} 1330 1150 0 0 {name=l176 lab=onb}
C {lab_pin.sym} 1370 1180 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1370 1150 0 0 {name=l178 lab=vss}
T {as MR2} 1390 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1150 0 0 {name=MR4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1120 0 0 {name=l179 lab=a2}
C {lab_pin.sym} 1580 1150 0 0 {name=l180 lab=onb}
C {lab_pin.sym} 1620 1180 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1620 1150 0 0 {name=l182 lab=vss}
T {scaled with the bit} 1640 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 1150 0 0 {name=MR5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1120 0 0 {name=l183 lab=b2}
C {lab_pin.sym} 1830 1150 0 0 {name=l184 lab=onb}
C {lab_pin.sym} 1870 1180 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1870 1150 0 0 {name=l186 lab=vss}
T {as MR4} 1890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1150 0 0 {name=MR6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1120 0 0 {name=l187 lab=a3}
C {lab_pin.sym} 2080 1150 0 0 {name=l188 lab=onb}
C {lab_pin.sym} 2120 1180 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2120 1150 0 0 {name=l190 lab=vss}
T {about 2.5 ns into the 6 pF MSB at ss, -40 C} 2140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 1150 0 0 {name=MR7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1120 0 0 {name=l191 lab=b3}
C {lab_pin.sym} 2330 1150 0 0 {name=l192 lab=onb}
C {lab_pin.sym} 2370 1180 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 2370 1150 0 0 {name=l194 lab=vss}
T {as MR6} 2390 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 760 0 0 {name=CK model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l195 lab=on}
C {lab_pin.sym} 600 790 0 0 {name=l196 lab=vcas}
T {3 pF start-up kick. Through RC alone vcas took about 200 ns
to rise, the starved reference let gl rise, and M1 pulled the
pair's bases down to 1.3 V (2.2 V collector-emitter at fast_hot).
The kick lifts vcas near its level when on rises, and MCG
takes back the little excess.} 620 700 0 0 0.2 0.2 {}
