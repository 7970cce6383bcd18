v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
summer.sch
Resonator and direct-path summer
------------------------------------------------------------} -400 -820 0 0 0.3 0.3 {}
T {-- Ports ----------------} -400 -640 0 0 0.25 0.25 {}
T {-- Loads and DAC2 termination ----------------} -40 -420 0 0 0.25 0.25 {}
T {-- Pair A and pair B ----------------} -40 -110 0 0 0.25 0.25 {}
T {-- Tails ----------------} -40 320 0 0 0.25 0.25 {}
T {-- Enable ----------------} -40 520 0 0 0.25 0.25 {}
T {outp and outn run to the comparator input pair.
Keep them short, the output pole sets the 3 GHz bandwidth.} -40 -500 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=an}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=bn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {opin.sym} -400 -420 0 0 {name=p7 lab=vb}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=ib}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=on}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}

C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RLP w=16e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=outp}
T {188 ohm, 0.8 mA sets vdda - 0.15 V} 20 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RLN w=16e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 200 -270 0 0 {name=l4 lab=outn}
T {Large for matching, 0.1 mV offset.
Larger adds cap at the outputs.} 220 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -300 0 0 {name=RTP w=4e-6 l=38.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} 400 -270 0 0 {name=l6 lab=bp}
T {72 ohm, 36 mV per DAC2 pulse, twice the first cut to hold k with DAC1 at 2 mA} 420 -340 0 0 0.2 0.2 {}
T {With pair B, sets the direct path at the decision
(k near -0.17 of one DAC1 pulse step). bp sits
18 mV below vdda in DC.} 420 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -300 0 0 {name=RTN w=4e-6 l=38.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 600 -270 0 0 {name=l8 lab=bn}
T {same as RTP} 620 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RV w=1e-6 l=9.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 900 -270 0 0 {name=l10 lab=vb}
T {2.7 kohm at 150 uA gives vb} 920 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CV model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 1100 -270 0 0 {name=l12 lab=vb}
T {0.5 pF, vb follows vdda} 1120 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAP[15:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=ap}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=eap}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
T {16 instances of two emitters per side.
The kit draws 10 % area per instance whatever its Nx,
so offset falls as 1/sqrt(N) and not with area.
16 holds pair A near 0.9 mV sigma. Fewer, larger
instances would run faster but cost offset.} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QAN[15:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=an}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=ean}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=vss}
T {as QAP} 240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QBP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=ebp}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
T {8 per side, offset scaled down by gain} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QBN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=bn}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=ebn}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
T {as QBP} 640 30 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RA w=20e-6 l=6.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l29 lab=eap}
C {lab_pin.sym} 0 230 0 0 {name=l30 lab=ean}
T {84 ohm, pair A gain near 6 dB.
rppd rather than rsil so that pair A
tracks the loads and pair B. rsil
moved the A to B ratio by 2 dB.} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RBP w=6e-6 l=18.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l31 lab=ebp}
C {lab_pin.sym} 400 230 0 0 {name=l32 lab=eb}
T {Pair B gain knob, change RBP and RBN together.
810 ohm each, about -14 dB, for k near -0.17 at the
measured 0.54 to 0.56 T loop delay. rppd like the loads,
so the gain holds over corners. Wide for matching.} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RBN w=6e-6 l=18.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l33 lab=ebn}
C {lab_pin.sym} 600 230 0 0 {name=l34 lab=eb}
T {as RBP} 620 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MTAP l=2u w=20u ng=4 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=eap}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=vss}
T {0.5 mA, 10 units, large for matching} -20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MTAN l=2u w=20u ng=4 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l39 lab=ean}
C {lab_pin.sym} 180 400 0 0 {name=l40 lab=ib}
C {lab_pin.sym} 220 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l42 lab=vss}
T {as MTAP} 240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MTB l=2u w=20u ng=4 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l43 lab=eb}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=ib}
C {lab_pin.sym} 420 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l46 lab=vss}
T {0.6 mA shared tail.
Pair B has one tail so that
tail mismatch gives no offset.} 380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MD l=2u w=20u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l47 lab=ib}
C {lab_pin.sym} 580 400 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 620 430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l50 lab=vss}
T {200 uA line, 4 units of 50 uA} 640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MV l=2u w=20u ng=4 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l51 lab=vb}
C {lab_pin.sym} 880 400 0 0 {name=l52 lab=ib}
C {lab_pin.sym} 920 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l54 lab=vss}
T {150 uA sink for vb.
The coupling caps hang on vb, so RV
is kept low for a short wake-up.} 940 430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=on}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=onb}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=vdda}
T {minimum inverter} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l59 lab=onb}
C {lab_pin.sym} 180 600 0 0 {name=l60 lab=on}
C {lab_pin.sym} 220 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l62 lab=vss}
T {as MIP} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l63 lab=ib}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=onb}
C {lab_pin.sym} 420 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l66 lab=vss}
T {Pulls the tail gates to vss when off.
vb and bp/bn then rise to vdda.} 440 630 0 0 0.2 0.2 {}
