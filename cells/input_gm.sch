v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
input_gm.sch   degenerated input transconductor into the tank
========================================================} -700 -720 0 0 0.3 0.3 {}
C {ipin.sym} -620 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -620 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -620 -340 0 0 {name=p3 lab=outp}
C {iopin.sym} -620 -310 0 0 {name=p4 lab=outn}
C {iopin.sym} -620 -280 0 0 {name=p5 lab=ib}
C {ipin.sym} -620 -250 0 0 {name=p6 lab=on}
C {iopin.sym} -620 -220 0 0 {name=p7 lab=vdda}
C {iopin.sym} -620 -190 0 0 {name=p8 lab=vss}

T {cascodes} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {Nx=2 keeps the tank load small} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=xn}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vss}
T {as Q3} 440 -360 0 0 0.2 0.2 {}

T {input pair} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=xp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=ep}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
T {Nx=4, low re against the 800 ohm degeneration} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=en}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=vss}
T {as Q1} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -50 0 0 {name=R1 w=1e-6 l=114.1e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -80 0 0 {name=l17 lab=ep}
C {lab_pin.sym} 200 -20 0 0 {name=l18 lab=en}
T {800 ohm sets Reff near 440 ohm} 220 -40 0 0 0.2 0.2 {}

T {split tails} -60 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=1u w=4u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l19 lab=ep}
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 20 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l22 lab=vss}
T {30 units, 0.6 mA, low Vdsat for 0.45 V headroom} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M2 l=1u w=4u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=en}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 420 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=vss}
T {as M1} 440 140 0 0 0.2 0.2 {}

T {bias line and enable} 640 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M3 l=1u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 680 100 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 720 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l30 lab=vss}
T {10 units take the 200 uA line} 740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=on}
C {lab_pin.sym} 920 130 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 920 100 0 0 {name=l34 lab=vss}
T {gate pass, carries no DC} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1080 100 0 0 {name=l36 lab=onb}
C {lab_pin.sym} 1120 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l38 lab=vss}
T {tail gates to vss when off} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 1280 -100 0 0 {name=l40 lab=on}
C {lab_pin.sym} 1320 -70 0 0 {name=l41 lab=onb}
C {lab_pin.sym} 1320 -100 0 0 {name=l42 lab=vdda}
T {minimum inverter} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l43 lab=onb}
C {lab_pin.sym} 1280 100 0 0 {name=l44 lab=on}
C {lab_pin.sym} 1320 130 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l46 lab=vss}
T {minimum inverter} 1340 140 0 0 0.2 0.2 {}

T {input bias, vdda - 0.85 V} 640 -640 0 0 0.3 0.3 {}
T {M10 and M12 form a flipped follower. M12 sinks hard while the 20 pF input couplers
discharge from vdda after power-down, so the input common mode settles in 60 to 80 ns.} 640 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -500 0 0 {name=R2 w=1e-6 l=32.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -530 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 700 -470 0 0 {name=l48 lab=y}
T {8.5 kohm, 0.85 V at 100 uA} 720 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -350 0 0 {name=M9 l=0.4u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l49 lab=y}
C {lab_pin.sym} 680 -350 0 0 {name=l50 lab=g}
C {lab_pin.sym} 720 -320 0 0 {name=l51 lab=g}
C {lab_pin.sym} 720 -350 0 0 {name=l52 lab=vdda}
T {replica of M10 at 1/4} 740 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -150 0 0 {name=M8 l=1u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l53 lab=g}
C {lab_pin.sym} 680 -150 0 0 {name=l54 lab=tail}
C {lab_pin.sym} 720 -120 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l56 lab=vss}
T {5 units, 100 uA, fast slew of g at turn-on} 740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -500 0 0 {name=R3 w=1e-6 l=32.62e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 900 -530 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 900 -470 0 0 {name=l58 lab=vb}
T {R2/4, pulls vb to vdda when off} 920 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -350 0 0 {name=M10 l=0.4u w=12.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 880 -350 0 0 {name=l60 lab=g}
C {lab_pin.sym} 920 -320 0 0 {name=l61 lab=d}
C {lab_pin.sym} 920 -350 0 0 {name=l62 lab=vdda}
T {4x M9, 400 uA} 940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -350 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1080 -350 0 0 {name=l64 lab=on}
C {lab_pin.sym} 1120 -320 0 0 {name=l65 lab=g}
C {lab_pin.sym} 1120 -350 0 0 {name=l66 lab=vdda}
T {holds M10 off when off} 1140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=R4 w=4e-6 l=4.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=l67 lab=vb}
C {lab_pin.sym} -300 -70 0 0 {name=l68 lab=inp}
T {300 ohm, sets the settling with 20 pF} -280 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=R5 w=4e-6 l=4.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 70 0 0 {name=l69 lab=vb}
C {lab_pin.sym} -300 130 0 0 {name=l70 lab=inn}
T {300 ohm, sets the settling with 20 pF} -280 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -150 0 0 {name=M12 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l71 lab=vb}
C {lab_pin.sym} 1080 -150 0 0 {name=l72 lab=d}
C {lab_pin.sym} 1120 -120 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1120 -150 0 0 {name=l74 lab=vss}
T {shunt sink, wide for low vb impedance} 1140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -350 0 0 {name=R6 w=1e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -380 0 0 {name=l75 lab=d}
C {lab_pin.sym} 1300 -320 0 0 {name=l76 lab=vss}
T {2 kohm, M10 near 400 uA} 1320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -350 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -380 0 0 {name=l77 lab=d}
C {lab_pin.sym} 1450 -320 0 0 {name=l78 lab=vss}
T {0.5 pF, dominant pole of the follower loop} 1470 -350 0 0 0.2 0.2 {}
