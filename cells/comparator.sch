v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch   master-slave CML latch with output followers
------------------------------------------------------------} -400 -1100 0 0 0.3 0.3 {}
T {ports} -400 -940 0 0 0.25 0.25 {}
C {ipin.sym} -400 -880 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -850 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=clkp}
C {ipin.sym} -400 -790 0 0 {name=p4 lab=clkn}
C {opin.sym} -300 -760 0 0 {name=p5 lab=qp}
C {opin.sym} -300 -730 0 0 {name=p6 lab=qn}
C {opin.sym} -300 -700 0 0 {name=p7 lab=doutp}
C {opin.sym} -300 -670 0 0 {name=p8 lab=doutn}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=ib}
C {ipin.sym} -400 -610 0 0 {name=p10 lab=on}
C {iopin.sym} -400 -580 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 -550 0 0 {name=p12 lab=vss}

T {---- bias and power-down ----} 0 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -850 0 0 {name=MD l=2u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 -850 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -820 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -850 0 0 {name=l4 lab=vss}
T {200 uA line diode, four 50 uA units of 10u/2u} 40 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -850 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -880 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 180 -850 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 220 -820 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -850 0 0 {name=l8 lab=vss}
T {small, only pulls the mirror gate to vss} 240 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -900 0 0 {name=MINVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 380 -900 0 0 {name=l10 lab=on}
C {lab_pin.sym} 420 -870 0 0 {name=l11 lab=onb}
C {lab_pin.sym} 420 -900 0 0 {name=l12 lab=vdda}
T {minimum inverter, static} 440 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -780 0 0 {name=MINVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -810 0 0 {name=l13 lab=onb}
C {lab_pin.sym} 380 -780 0 0 {name=l14 lab=on}
C {lab_pin.sym} 420 -750 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -780 0 0 {name=l16 lab=vss}
T {minimum inverter, static} 440 -760 0 0 0.2 0.2 {}

T {---- master latch, tracks while the clock is low ----} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -480 0 0 {name=RMP w=2e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -510 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 100 -450 0 0 {name=l18 lab=mp}
T {200 ohm, 0.2 V swing at 1 mA keeps the latch base-collector under 0.3 V} 120 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -480 0 0 {name=RMN w=2e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -510 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 300 -450 0 0 {name=l20 lab=mn}
T {matches RMP} 320 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -350 0 0 {name=QMI1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -380 0 0 {name=l21 lab=mn}
C {lab_pin.sym} -20 -350 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 20 -320 0 0 {name=l23 lab=emi}
C {lab_pin.sym} 20 -350 0 0 {name=l24 lab=vss}
T {two emitters for lower offset} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -350 0 0 {name=QMI2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -380 0 0 {name=l25 lab=mp}
C {lab_pin.sym} 180 -350 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 220 -320 0 0 {name=l27 lab=emi}
C {lab_pin.sym} 220 -350 0 0 {name=l28 lab=vss}
T {matches QMI1} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -350 0 0 {name=QML1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -380 0 0 {name=l29 lab=mn}
C {lab_pin.sym} 380 -350 0 0 {name=l30 lab=mp}
C {lab_pin.sym} 420 -320 0 0 {name=l31 lab=eml}
C {lab_pin.sym} 420 -350 0 0 {name=l32 lab=vss}
T {regeneration pair, 1 mA} 440 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -350 0 0 {name=QML2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -380 0 0 {name=l33 lab=mp}
C {lab_pin.sym} 580 -350 0 0 {name=l34 lab=mn}
C {lab_pin.sym} 620 -320 0 0 {name=l35 lab=eml}
C {lab_pin.sym} 620 -350 0 0 {name=l36 lab=vss}
T {matches QML1} 640 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -220 0 0 {name=QMC1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 -250 0 0 {name=l37 lab=emi}
C {lab_pin.sym} 80 -220 0 0 {name=l38 lab=clkn}
C {lab_pin.sym} 120 -190 0 0 {name=l39 lab=tm}
C {lab_pin.sym} 120 -220 0 0 {name=l40 lab=vss}
T {clock pair, 1 mA} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -220 0 0 {name=QMC2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 -250 0 0 {name=l41 lab=eml}
C {lab_pin.sym} 480 -220 0 0 {name=l42 lab=clkp}
C {lab_pin.sym} 520 -190 0 0 {name=l43 lab=tm}
C {lab_pin.sym} 520 -220 0 0 {name=l44 lab=vss}
T {matches QMC1} 540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MTM l=2u w=10u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l45 lab=tm}
C {lab_pin.sym} 280 -100 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 320 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l48 lab=vss}
T {20 units, 1 mA. L = 2 um holds the ratio within 3.5% at the 0.4 V left at slow_cold, and W = 10 um keeps the gate load small for the wake-up} 340 -120 0 0 0.2 0.2 {}

T {---- slave latch, transparent while the clock is high ----} 900 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 -480 0 0 {name=RSP w=2e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -510 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 1000 -450 0 0 {name=l50 lab=qp}
T {400 ohm, 0.2 V swing at 0.5 mA} 1020 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -480 0 0 {name=RSN w=2e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -510 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 1200 -450 0 0 {name=l52 lab=qn}
T {matches RSP} 1220 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=CQP model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l109 lab=qp}
C {lab_pin.sym} 1000 -570 0 0 {name=l110 lab=vss}
T {81 fF. Slows q so that it changes after the delayed DAC pulse has ended, and damps the DAC clock kick on q.} 1020 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CQN model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l111 lab=qn}
C {lab_pin.sym} 1200 -570 0 0 {name=l112 lab=vss}
T {matches CQP} 1220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -350 0 0 {name=QSI1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -380 0 0 {name=l53 lab=qn}
C {lab_pin.sym} 880 -350 0 0 {name=l54 lab=mp}
C {lab_pin.sym} 920 -320 0 0 {name=l55 lab=esi}
C {lab_pin.sym} 920 -350 0 0 {name=l56 lab=vss}
T {same size as the neutralizers} 940 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -350 0 0 {name=QSI2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1120 -380 0 0 {name=l57 lab=qp}
C {lab_pin.sym} 1080 -350 0 0 {name=l58 lab=mn}
C {lab_pin.sym} 1120 -320 0 0 {name=l59 lab=esi}
C {lab_pin.sym} 1120 -350 0 0 {name=l60 lab=vss}
T {matches QSI1} 1140 -400 0 0 0.2 0.2 {}
T {Base-collector junctions cross-tied from q to the master outputs. They cancel the kick of QSI1 and QSI2, which otherwise pushed the master towards its last decision (2 mV inputs were lost).} 900 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -350 0 0 {name=QX1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1320 -380 0 0 {name=l61 lab=qp}
C {lab_pin.sym} 1280 -350 0 0 {name=l62 lab=mp}
C {lab_pin.sym} 1320 -320 0 0 {name=l63 lab=mp}
C {lab_pin.sym} 1320 -350 0 0 {name=l64 lab=vss}
T {neutralizer, matches QSI1} 1340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -350 0 0 {name=QX2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 -380 0 0 {name=l65 lab=qn}
C {lab_pin.sym} 1480 -350 0 0 {name=l66 lab=mn}
C {lab_pin.sym} 1520 -320 0 0 {name=l67 lab=mn}
C {lab_pin.sym} 1520 -350 0 0 {name=l68 lab=vss}
T {neutralizer, matches QSI2} 1540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 -350 0 0 {name=QSL1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1720 -380 0 0 {name=l69 lab=qn}
C {lab_pin.sym} 1680 -350 0 0 {name=l70 lab=qp}
C {lab_pin.sym} 1720 -320 0 0 {name=l71 lab=esl}
C {lab_pin.sym} 1720 -350 0 0 {name=l72 lab=vss}
T {hold pair} 1740 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 -350 0 0 {name=QSL2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1920 -380 0 0 {name=l73 lab=qp}
C {lab_pin.sym} 1880 -350 0 0 {name=l74 lab=qn}
C {lab_pin.sym} 1920 -320 0 0 {name=l75 lab=esl}
C {lab_pin.sym} 1920 -350 0 0 {name=l76 lab=vss}
T {matches QSL1} 1940 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -120 0 0 {name=RCSP w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -150 0 0 {name=l77 lab=clkp}
C {lab_pin.sym} 1000 -90 0 0 {name=l78 lab=cksp}
T {1.5 kohm, lets the master decide before the slave opens} 1020 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -120 0 0 {name=RCSN w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -150 0 0 {name=l79 lab=clkn}
C {lab_pin.sym} 1500 -90 0 0 {name=l80 lab=cksn}
T {matches RCSP} 1520 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -220 0 0 {name=QSC1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 -250 0 0 {name=l81 lab=esi}
C {lab_pin.sym} 1180 -220 0 0 {name=l82 lab=cksp}
C {lab_pin.sym} 1220 -190 0 0 {name=l83 lab=ts}
C {lab_pin.sym} 1220 -220 0 0 {name=l84 lab=vss}
T {clock pair, same size as the master's} 1240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 -220 0 0 {name=QSC2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1720 -250 0 0 {name=l85 lab=esl}
C {lab_pin.sym} 1680 -220 0 0 {name=l86 lab=cksn}
C {lab_pin.sym} 1720 -190 0 0 {name=l87 lab=ts}
C {lab_pin.sym} 1720 -220 0 0 {name=l88 lab=vss}
T {matches QSC1} 1740 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -30 0 0 {name=MTS l=2u w=10u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -60 0 0 {name=l89 lab=ts}
C {lab_pin.sym} 1380 -30 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 1420 0 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l92 lab=vss}
T {10 units, 0.5 mA} 1440 -50 0 0 0.2 0.2 {}

T {---- output followers ----} 0 100 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QOP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 80 200 0 0 {name=l94 lab=qp}
C {lab_pin.sym} 120 230 0 0 {name=l95 lab=doutp}
C {lab_pin.sym} 120 200 0 0 {name=l96 lab=vss}
T {one emitter at 0.5 mA, light load on q} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QON model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 380 200 0 0 {name=l98 lab=qn}
C {lab_pin.sym} 420 230 0 0 {name=l99 lab=doutn}
C {lab_pin.sym} 420 200 0 0 {name=l100 lab=vss}
T {matches QOP} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 330 0 0 {name=MOP l=2u w=10u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 300 0 0 {name=l101 lab=doutp}
C {lab_pin.sym} 80 330 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 120 360 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 120 330 0 0 {name=l104 lab=vss}
T {10 units, 0.5 mA, 0.2 V fall into 100 fF in 40 ps} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 330 0 0 {name=MON l=2u w=10u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 300 0 0 {name=l105 lab=doutn}
C {lab_pin.sym} 380 330 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 420 360 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l108 lab=vss}
T {matches MOP} 440 350 0 0 0.2 0.2 {}
