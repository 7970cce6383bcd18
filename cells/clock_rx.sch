v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clock_rx.sch   clock receiver with latch and DAC clock buffers
------------------------------------------------------------} -400 -1100 0 0 0.3 0.3 {}
T {ports} -400 -940 0 0 0.25 0.25 {}
C {ipin.sym} -400 -880 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 -850 0 0 {name=p2 lab=ckn}
C {opin.sym} -300 -820 0 0 {name=p3 lab=latp}
C {opin.sym} -300 -790 0 0 {name=p4 lab=latn}
C {opin.sym} -300 -760 0 0 {name=p5 lab=dacp}
C {opin.sym} -300 -730 0 0 {name=p6 lab=dacn}
C {iopin.sym} -400 -700 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -670 0 0 {name=p8 lab=on}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 -610 0 0 {name=p10 lab=vss}

T {---- bias and power-down ----} 0 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -850 0 0 {name=MD l=1.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 -850 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -820 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -850 0 0 {name=l4 lab=vss}
T {200 uA line, 50 uA per 5 um by 1.5 um unit. The long channel holds every tail within 5% of the line ratio.} 40 -900 0 0 0.2 0.2 {}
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

T {---- input bias ----} 700 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 -880 0 0 {name=RB w=1e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -910 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 700 -850 0 0 {name=l18 lab=vbias}
T {2 k at 250 uA sets the input at vdda - 0.5 V and recharges the 2 pF couplings in about 12 ns after power-down} 720 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -750 0 0 {name=MB l=1.5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -780 0 0 {name=l19 lab=vbias}
C {lab_pin.sym} 680 -750 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 720 -720 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 720 -750 0 0 {name=l22 lab=vss}
T {five units, 250 uA, off lets vbias rise to vdda} 740 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -880 0 0 {name=RINP w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -910 0 0 {name=l23 lab=vbias}
C {lab_pin.sym} 1000 -850 0 0 {name=l24 lab=ckp}
T {2 k, high against the 50 ohm source} 1020 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -750 0 0 {name=RINN w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -780 0 0 {name=l25 lab=vbias}
C {lab_pin.sym} 1000 -720 0 0 {name=l26 lab=ckn}
T {matches RINP} 1020 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -880 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -910 0 0 {name=l27 lab=vbias}
C {lab_pin.sym} 1200 -850 0 0 {name=l28 lab=vss}
T {0.15 pF, quiets the bias midpoint} 1220 -900 0 0 0.2 0.2 {}

T {---- stage 1 ----} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=R1C w=4e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 200 -470 0 0 {name=l30 lab=s1c}
T {310 ohm, drops 0.15 V so stage 2 is not saturated} 220 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -380 0 0 {name=R1P w=2e-6 l=5.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -410 0 0 {name=l31 lab=s1c}
C {lab_pin.sym} 100 -350 0 0 {name=l32 lab=s1p}
T {710 ohm, 0.36 V swing} 120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -380 0 0 {name=R1N w=2e-6 l=5.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -410 0 0 {name=l33 lab=s1c}
C {lab_pin.sym} 300 -350 0 0 {name=l34 lab=s1n}
T {matches R1P} 320 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -250 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -280 0 0 {name=l35 lab=s1n}
C {lab_pin.sym} -20 -250 0 0 {name=l36 lab=ckp}
C {lab_pin.sym} 20 -220 0 0 {name=l37 lab=t1}
C {lab_pin.sym} 20 -250 0 0 {name=l38 lab=vss}
T {one emitter, near peak ft at 0.5 mA} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -250 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -280 0 0 {name=l39 lab=s1p}
C {lab_pin.sym} 180 -250 0 0 {name=l40 lab=ckn}
C {lab_pin.sym} 220 -220 0 0 {name=l41 lab=t1}
C {lab_pin.sym} 220 -250 0 0 {name=l42 lab=vss}
T {matches Q1A} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -120 0 0 {name=M1 l=1.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l43 lab=t1}
C {lab_pin.sym} 80 -120 0 0 {name=l44 lab=ib}
C {lab_pin.sym} 120 -90 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 120 -120 0 0 {name=l46 lab=vss}
T {10 units, 0.5 mA} 140 -140 0 0 0.2 0.2 {}

T {---- stage 2 and latch clock followers ----} 500 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 -380 0 0 {name=R2P w=2e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -410 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 500 -350 0 0 {name=l48 lab=l2p}
T {620 ohm, 0.3 V swing} 520 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -380 0 0 {name=R2N w=2e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -410 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 700 -350 0 0 {name=l50 lab=l2n}
T {matches R2P} 720 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -250 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -280 0 0 {name=l51 lab=l2n}
C {lab_pin.sym} 480 -250 0 0 {name=l52 lab=s1p}
C {lab_pin.sym} 520 -220 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 520 -250 0 0 {name=l54 lab=vss}
T {one emitter at 0.5 mA} 540 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -250 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -280 0 0 {name=l55 lab=l2p}
C {lab_pin.sym} 680 -250 0 0 {name=l56 lab=s1n}
C {lab_pin.sym} 720 -220 0 0 {name=l57 lab=t2}
C {lab_pin.sym} 720 -250 0 0 {name=l58 lab=vss}
T {matches Q2A} 740 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=M2 l=1.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 580 -120 0 0 {name=l60 lab=ib}
C {lab_pin.sym} 620 -90 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 620 -120 0 0 {name=l62 lab=vss}
T {10 units, 0.5 mA} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -380 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -410 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 880 -380 0 0 {name=l64 lab=l2p}
C {lab_pin.sym} 920 -350 0 0 {name=l65 lab=latp}
C {lab_pin.sym} 920 -380 0 0 {name=l66 lab=vss}
T {follower, one Vbe shift gives the latch tail 0.35 V} 940 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -380 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -410 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1080 -380 0 0 {name=l68 lab=l2n}
C {lab_pin.sym} 1120 -350 0 0 {name=l69 lab=latn}
C {lab_pin.sym} 1120 -380 0 0 {name=l70 lab=vss}
T {matches Q4A} 1140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -220 0 0 {name=M4A l=1.5u w=70u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 0 {name=l71 lab=latp}
C {lab_pin.sym} 880 -220 0 0 {name=l72 lab=ib}
C {lab_pin.sym} 920 -190 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 920 -220 0 0 {name=l74 lab=vss}
T {0.7 mA, stays on through the fast fall into four clock bases} 940 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -220 0 0 {name=M4B l=1.5u w=70u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 0 {name=l75 lab=latn}
C {lab_pin.sym} 1080 -220 0 0 {name=l76 lab=ib}
C {lab_pin.sym} 1120 -190 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1120 -220 0 0 {name=l78 lab=vss}
T {matches M4A} 1140 -200 0 0 0.2 0.2 {}

T {---- stages 3 and 4 and DAC clock followers ----} 0 40 0 0 0.25 0.25 {}
T {Stage 3 runs slow on purpose (CDP, CDN). Its delay makes the latch clock lead the DAC clock by about 21 ps, and stage 4 restores the edge. Stages 3 and 4 swing only 0.17 V because their bases sit at vdda.} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R3P w=2e-6 l=4.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 100 230 0 0 {name=l80 lab=d3p}
T {570 ohm, 0.17 V swing keeps Q6 base-collector under 0.25 V} 120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R3N w=2e-6 l=4.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 300 230 0 0 {name=l82 lab=d3n}
T {matches R3P} 320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 80 0 0 {name=CDP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 50 0 0 {name=l200 lab=d3p}
C {lab_pin.sym} 300 110 0 0 {name=l201 lab=vss}
T {about 40 fF, slows stage 3 so the latch clock leads by about 20 ps} 320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 80 0 0 {name=CDN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 50 0 0 {name=l202 lab=d3n}
C {lab_pin.sym} 400 110 0 0 {name=l203 lab=vss}
T {matches CDP} 420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 330 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 300 0 0 {name=l83 lab=d3n}
C {lab_pin.sym} -20 330 0 0 {name=l84 lab=l2p}
C {lab_pin.sym} 20 360 0 0 {name=l85 lab=t3}
C {lab_pin.sym} 20 330 0 0 {name=l86 lab=vss}
T {one emitter} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 330 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 300 0 0 {name=l87 lab=d3p}
C {lab_pin.sym} 180 330 0 0 {name=l88 lab=l2n}
C {lab_pin.sym} 220 360 0 0 {name=l89 lab=t3}
C {lab_pin.sym} 220 330 0 0 {name=l90 lab=vss}
T {matches Q3A} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 460 0 0 {name=M3 l=1.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l91 lab=t3}
C {lab_pin.sym} 80 460 0 0 {name=l92 lab=ib}
C {lab_pin.sym} 120 490 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 120 460 0 0 {name=l94 lab=vss}
T {6 units, 0.3 mA} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R6P w=2e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} 500 230 0 0 {name=l96 lab=d2p}
T {340 ohm, 0.17 V swing} 520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R6N w=2e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 700 230 0 0 {name=l98 lab=d2n}
T {matches R6P} 720 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 330 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 300 0 0 {name=l99 lab=d2n}
C {lab_pin.sym} 480 330 0 0 {name=l100 lab=d3p}
C {lab_pin.sym} 520 360 0 0 {name=l101 lab=t4}
C {lab_pin.sym} 520 330 0 0 {name=l102 lab=vss}
T {one emitter at 0.5 mA} 540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 330 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 300 0 0 {name=l103 lab=d2p}
C {lab_pin.sym} 680 330 0 0 {name=l104 lab=d3n}
C {lab_pin.sym} 720 360 0 0 {name=l105 lab=t4}
C {lab_pin.sym} 720 330 0 0 {name=l106 lab=vss}
T {matches Q6A} 740 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 460 0 0 {name=M6 l=1.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l107 lab=t4}
C {lab_pin.sym} 580 460 0 0 {name=l108 lab=ib}
C {lab_pin.sym} 620 490 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 620 460 0 0 {name=l110 lab=vss}
T {10 units, 0.5 mA} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 170 0 0 {name=l111 lab=vdda}
C {lab_pin.sym} 880 200 0 0 {name=l112 lab=d2p}
C {lab_pin.sym} 920 230 0 0 {name=l113 lab=dacp}
C {lab_pin.sym} 920 200 0 0 {name=l114 lab=vss}
T {follower, same shift as the latch clock} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 200 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 170 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1080 200 0 0 {name=l116 lab=d2n}
C {lab_pin.sym} 1120 230 0 0 {name=l117 lab=dacn}
C {lab_pin.sym} 1120 200 0 0 {name=l118 lab=vss}
T {matches Q5A} 1140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 360 0 0 {name=M5A l=1.5u w=70u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l119 lab=dacp}
C {lab_pin.sym} 880 360 0 0 {name=l120 lab=ib}
C {lab_pin.sym} 920 390 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 920 360 0 0 {name=l122 lab=vss}
T {0.7 mA, stays on while settling the DAC tail node} 940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 360 0 0 {name=M5B l=1.5u w=70u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l123 lab=dacn}
C {lab_pin.sym} 1080 360 0 0 {name=l124 lab=ib}
C {lab_pin.sym} 1120 390 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1120 360 0 0 {name=l126 lab=vss}
T {matches M5A} 1140 410 0 0 0.2 0.2 {}
