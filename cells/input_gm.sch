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
T {800 ohm sets Reff near 440 ohm} 220 -50 0 0 0.2 0.2 {}

T {split tails} -60 30 0 0 0.3 0.3 {}
T {l = 1.5u holds the tails within 4% of PTAT. Their drains follow vdda (0.53 V at
slow_cold, 1.16 V at fast_hot) while the M3 diode sits near 0.9 V.} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M1 l=1.5u w=6u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=ep}
C {lab_pin.sym} -20 160 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l22 lab=vss}
T {30 units, 0.6 mA} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=M2 l=1.5u w=6u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=en}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 420 190 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l26 lab=vss}
T {as M1} 440 200 0 0 0.2 0.2 {}

T {bias line and enable} 640 30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=M3 l=1.5u w=6u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 680 160 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 720 190 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 720 160 0 0 {name=l30 lab=vss}
T {10 units take the 200 uA line} 740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 160 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 880 160 0 0 {name=l32 lab=on}
C {lab_pin.sym} 920 190 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 920 160 0 0 {name=l34 lab=vss}
T {gate pass, carries no DC} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 160 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1080 160 0 0 {name=l36 lab=onb}
C {lab_pin.sym} 1120 190 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1120 160 0 0 {name=l38 lab=vss}
T {tail gates to vss when off} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -40 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 1280 -40 0 0 {name=l40 lab=on}
C {lab_pin.sym} 1320 -10 0 0 {name=l41 lab=onb}
C {lab_pin.sym} 1320 -40 0 0 {name=l42 lab=vdda}
T {minimum inverter} 1340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 160 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l43 lab=onb}
C {lab_pin.sym} 1280 160 0 0 {name=l44 lab=on}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l46 lab=vss}
T {minimum inverter} 1340 200 0 0 0.2 0.2 {}

T {input bias reference, vdda - 0.85 V} 640 -1000 0 0 0.3 0.3 {}
T {Q6 and Q7 form a Widlar cell on the PTAT line. Q7 carries VT ln 32 / R12, which
drops 0.22 V across R7. Through R7, R8 and R9 the follower Q5 adds 0.84 of its Vbe, and
the two slopes cancel. Both parts are ratios of rppd. R12 enters alone only through the
logarithm of the Widlar's current ratio, which cuts the rppd spread about 4.5 times.} 640 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -840 0 0 {name=R7 w=1e-6 l=68.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -870 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 700 -810 0 0 {name=l48 lab=n1}
T {17.8 kohm, 0.22 V PTAT and half of Q5's Vbe} 720 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -720 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 -750 0 0 {name=l124 lab=n1}
C {lab_pin.sym} 280 -720 0 0 {name=l125 lab=wb}
C {lab_pin.sym} 320 -690 0 0 {name=l126 lab=wr}
C {lab_pin.sym} 320 -720 0 0 {name=l127 lab=vss}
T {eight emitters at a quarter of Q6's current, 32 times less dense} 340 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -720 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -750 0 0 {name=l128 lab=wb}
C {lab_pin.sym} 80 -720 0 0 {name=l129 lab=wb}
C {lab_pin.sym} 120 -690 0 0 {name=l130 lab=we}
C {lab_pin.sym} 120 -720 0 0 {name=l131 lab=vss}
T {diode, four times the current of Q7} 140 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=R12 w=1e-6 l=28.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -630 0 0 {name=l132 lab=wr}
C {lab_pin.sym} 300 -570 0 0 {name=l133 lab=we}
T {7.5 kohm takes VT ln 32, 12 uA} 320 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -840 0 0 {name=R13 w=1e-6 l=33.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -870 0 0 {name=l134 lab=vdda}
C {lab_pin.sym} 100 -810 0 0 {name=l135 lab=wb}
T {8.8 kohm, holds wb near n1 with the currents of Q6 and Q5} 120 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -560 0 0 {name=M9 l=1.5u w=6u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l136 lab=we}
C {lab_pin.sym} 80 -560 0 0 {name=l137 lab=tail}
C {lab_pin.sym} 120 -530 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 120 -560 0 0 {name=l139 lab=vss}
T {3 units, 60 uA PTAT} 140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -560 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -590 0 0 {name=l142 lab=vdda}
C {lab_pin.sym} -120 -560 0 0 {name=l143 lab=on}
C {lab_pin.sym} -80 -530 0 0 {name=l144 lab=we}
C {lab_pin.sym} -80 -560 0 0 {name=l145 lab=vdda}
T {holds we at vdda when off. Left floating between two
emitters, it stopped a mismatch sample's power-down operating point.} -60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -720 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -750 0 0 {name=l49 lab=wb}
C {lab_pin.sym} 680 -720 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 720 -690 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 720 -720 0 0 {name=l52 lab=vss}
T {follower, 19 uA. Its collector on wb keeps it near one Vbe, against 1.34 V
from vdda at tt. Its base current in R7 is the one absolute term.} 740 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -760 0 0 {name=R8 w=1e-6 l=47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -790 0 0 {name=l53 lab=n1}
C {lab_pin.sym} 900 -730 0 0 {name=l54 lab=vref}
T {12.2 kohm, sets the 0.84 with R7 and R9} 920 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -640 0 0 {name=R9 w=1e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -670 0 0 {name=l55 lab=vref}
C {lab_pin.sym} 900 -610 0 0 {name=l56 lab=n2}
T {23.4 kohm, 21 uA across Q5} 920 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -560 0 0 {name=M8 l=1.5u w=6u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -590 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 680 -560 0 0 {name=l58 lab=tail}
C {lab_pin.sym} 720 -530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 -560 0 0 {name=l60 lab=vss}
T {2 units, 40 uA PTAT} 740 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -760 0 0 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -790 0 0 {name=l140 lab=vdda}
C {lab_pin.sym} 1100 -730 0 0 {name=l141 lab=vref}
T {0.3 pF to vdda. vref sits behind 13 kohm, and without it the gate of M15 took
6 degrees of phase margin. 1 pF slowed the wake-up from 48 to 114 ns.} 1120 -760 0 0 0.2 0.2 {}

T {error amplifier} 1300 -1000 0 0 0.3 0.3 {}
T {vb enters on an nmos gate. An npn input would saturate with vb at vdda after
power-down and could hold the loop off.} 1300 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -560 0 0 {name=M13 l=1.5u w=6u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 0 {name=l61 lab=cs}
C {lab_pin.sym} 1380 -560 0 0 {name=l62 lab=tail}
C {lab_pin.sym} 1420 -530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 -560 0 0 {name=l64 lab=vss}
T {2 units, 40 uA, slews C2 at about 100 V/us} 1440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -680 0 0 {name=M14 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -710 0 0 {name=l65 lab=da}
C {lab_pin.sym} 1280 -680 0 0 {name=l66 lab=vb}
C {lab_pin.sym} 1320 -650 0 0 {name=l67 lab=cs}
C {lab_pin.sym} 1320 -680 0 0 {name=l68 lab=vss}
T {wide, near weak inversion for headroom at slow_cold} 1340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -680 0 0 {name=M15 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 0 {name=l69 lab=db}
C {lab_pin.sym} 1480 -680 0 0 {name=l70 lab=vref}
C {lab_pin.sym} 1520 -650 0 0 {name=l71 lab=cs}
C {lab_pin.sym} 1520 -680 0 0 {name=l72 lab=vss}
T {as M14} 1540 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -840 0 0 {name=M16 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -870 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 1280 -840 0 0 {name=l74 lab=da}
C {lab_pin.sym} 1320 -810 0 0 {name=l75 lab=da}
C {lab_pin.sym} 1320 -840 0 0 {name=l76 lab=vdda}
T {short, keeps the mirror pole high} 1340 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -840 0 0 {name=M18 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -870 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1480 -840 0 0 {name=l78 lab=db}
C {lab_pin.sym} 1520 -810 0 0 {name=l79 lab=db}
C {lab_pin.sym} 1520 -840 0 0 {name=l80 lab=vdda}
T {as M16} 1540 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -840 0 0 {name=M17 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -870 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1680 -840 0 0 {name=l82 lab=da}
C {lab_pin.sym} 1720 -810 0 0 {name=l83 lab=g}
C {lab_pin.sym} 1720 -840 0 0 {name=l84 lab=vdda}
T {1:1 with M16} 1740 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -840 0 0 {name=M19 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -870 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 1880 -840 0 0 {name=l86 lab=db}
C {lab_pin.sym} 1920 -810 0 0 {name=l87 lab=dm}
C {lab_pin.sym} 1920 -840 0 0 {name=l88 lab=vdda}
T {1:1 with M18} 1940 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -680 0 0 {name=M20 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -710 0 0 {name=l89 lab=dm}
C {lab_pin.sym} 1880 -680 0 0 {name=l90 lab=dm}
C {lab_pin.sym} 1920 -650 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1920 -680 0 0 {name=l92 lab=vss}
T {short, as M16} 1940 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -680 0 0 {name=M21 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -710 0 0 {name=l93 lab=g}
C {lab_pin.sym} 1680 -680 0 0 {name=l94 lab=dm}
C {lab_pin.sym} 1720 -650 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1720 -680 0 0 {name=l96 lab=vss}
T {1:1 with M20} 1740 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -760 0 0 {name=R10 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -790 0 0 {name=l97 lab=g}
C {lab_pin.sym} 2100 -730 0 0 {name=l98 lab=gc}
T {5.3 kohm, zero near 90 MHz} 2120 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -640 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -670 0 0 {name=l99 lab=gc}
C {lab_pin.sym} 2100 -610 0 0 {name=l100 lab=vss}
T {0.34 pF, crossing near 40 MHz} 2120 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -680 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -710 0 0 {name=l101 lab=g}
C {lab_pin.sym} 2280 -680 0 0 {name=l102 lab=onb}
C {lab_pin.sym} 2320 -650 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2320 -680 0 0 {name=l104 lab=vss}
T {holds M12 off when off} 2340 -640 0 0 0.2 0.2 {}

T {shunt regulator} 640 -420 0 0 0.3 0.3 {}
T {M12 sinks what R3 supplies. After power-down it also discharges the 20 pF input
couplers from vdda, so the input common mode settles in 40 to 61 ns. R11 and C3 stand
in for the couplers when they are small or absent (0.5 to 20 pF keep over 55 degrees).} 640 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R3 w=1e-6 l=32.62e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 900 -330 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 900 -270 0 0 {name=l106 lab=vb}
T {2.1 kohm, 400 uA, pulls vb to vdda when off} 920 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -440 0 0 {name=M23 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l120 lab=vdda}
C {lab_pin.sym} 880 -440 0 0 {name=l121 lab=on}
C {lab_pin.sym} 920 -410 0 0 {name=l122 lab=vb}
C {lab_pin.sym} 920 -440 0 0 {name=l123 lab=vdda}
T {about 60 ohm when off. With R3 alone the pins sat 0.3 V under
vdda 40 ns after a 20 ns supply ramp, recharging C3 and the couplings.} 940 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=M12 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l107 lab=vb}
C {lab_pin.sym} 1080 -300 0 0 {name=l108 lab=g}
C {lab_pin.sym} 1120 -270 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1120 -300 0 0 {name=l110 lab=vss}
T {wide, sinks mA at wake-up} 1140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=R11 w=4e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -330 0 0 {name=l111 lab=vb}
C {lab_pin.sym} 1300 -270 0 0 {name=l112 lab=vd}
T {600 ohm damps C3} 1320 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -180 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -210 0 0 {name=l113 lab=vd}
C {lab_pin.sym} 1300 -150 0 0 {name=l114 lab=vss}
T {9.6 pF, vb keeps its pole and zero whatever the couplers} 1320 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=R4 w=4e-6 l=4.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=l115 lab=vb}
C {lab_pin.sym} -300 -70 0 0 {name=l116 lab=inp}
T {300 ohm, sets the settling with 20 pF} -280 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=R5 w=4e-6 l=4.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 70 0 0 {name=l117 lab=vb}
C {lab_pin.sym} -300 130 0 0 {name=l118 lab=inn}
T {300 ohm, sets the settling with 20 pF} -280 100 0 0 0.2 0.2 {}
