v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch
PTAT bias lines with power-down
------------------------------------------------------------} -400 -820 0 0 0.3 0.3 {}
T {-- Ports ----------------} -400 -640 0 0 0.25 0.25 {}
T {-- Line mirror ----------------} -40 -520 0 0 0.25 0.25 {}
T {-- Input mirror ----------------} -40 -100 0 0 0.25 0.25 {}
T {-- Enable ----------------} 360 80 0 0 0.25 0.25 {}
T {Each line is opened at its source and the mirror gate is lifted to vdda,
so two off devices are stacked in power-down.} 360 -600 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=on}
C {opin.sym} -400 -540 0 0 {name=p3 lab=ib_gm}
C {opin.sym} -400 -510 0 0 {name=p4 lab=ib_res}
C {opin.sym} -400 -480 0 0 {name=p5 lab=ib_sum}
C {opin.sym} -400 -450 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} -400 -420 0 0 {name=p7 lab=ib_dac}
C {opin.sym} -400 -390 0 0 {name=p8 lab=ib_clk}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {pg to vdda when off} -40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MS0 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=s0}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdda}
T {copy of the line switch} 240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP0 l=1u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=s0}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=pg}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vdda}
T {Short l for fast wake-up.
l = 2u left pg settling near 40 ns.} 240 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MS1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=onb}
C {lab_pin.sym} 420 -370 0 1 {name=l15 lab=s1}
C {lab_pin.sym} 420 -400 0 1 {name=l16 lab=vdda}
T {wide, small drop} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP1 l=1u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=ib_gm}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=vdda}
T {1:1 with MP0, 200 uA} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MS2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=onb}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=s2}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vdda}
T {as MS1} 640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP2 l=1u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=s2}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=ib_res}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=vdda}
T {as MP1} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MS3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=onb}
C {lab_pin.sym} 820 -370 0 1 {name=l31 lab=s3}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=vdda}
T {as MS1} 840 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP3 l=1u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=s3}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=ib_sum}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=vdda}
T {as MP1} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MS4 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l38 lab=onb}
C {lab_pin.sym} 1020 -370 0 1 {name=l39 lab=s4}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 lab=vdda}
T {as MS1} 1040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP4 l=1u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=s4}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 lab=ib_cmp}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=vdda}
T {as MP1} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MS5 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=onb}
C {lab_pin.sym} 1220 -370 0 1 {name=l47 lab=s5}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 lab=vdda}
T {as MS1} 1240 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP5 l=1u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=s5}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=ib_dac}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=vdda}
T {as MP1} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MS6 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 lab=onb}
C {lab_pin.sym} 1420 -370 0 1 {name=l55 lab=s6}
C {lab_pin.sym} 1420 -400 0 1 {name=l56 lab=vdda}
T {as MS1} 1440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MP6 l=1u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l57 lab=s6}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1420 -170 0 1 {name=l59 lab=ib_clk}
C {lab_pin.sym} 1420 -200 0 1 {name=l60 lab=vdda}
T {as MP1} 1440 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l61 lab=pg}
C {lab_pin.sym} 180 0 0 0 {name=l62 lab=on}
C {lab_pin.sym} 220 30 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 220 0 0 1 {name=l64 lab=vss}
T {opens the pg branch} 240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN0 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l65 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=vss}
T {Same 50 uA unit as the block tails.
Stays connected when off, the bench
still sinks ibias through it.} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN1 l=2u w=20u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l69 lab=n1}
C {lab_pin.sym} 180 200 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 220 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l72 lab=vss}
T {x4 for 200 uA} 240 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 380 200 0 0 {name=l74 lab=on}
C {lab_pin.sym} 420 230 0 1 {name=l75 lab=onb}
C {lab_pin.sym} 420 200 0 1 {name=l76 lab=vdda}
T {minimum inverter} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l77 lab=onb}
C {lab_pin.sym} 580 200 0 0 {name=l78 lab=on}
C {lab_pin.sym} 620 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l80 lab=vss}
T {as MIP} 640 240 0 0 0.2 0.2 {}
