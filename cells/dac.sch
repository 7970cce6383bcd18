v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dac.sch   DAC1 and DAC2 return-to-zero current switches
------------------------------------------------------------} -400 -1100 0 0 0.3 0.3 {}
T {ports} -400 -940 0 0 0.25 0.25 {}
C {ipin.sym} -400 -880 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -850 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=clkp}
C {ipin.sym} -400 -790 0 0 {name=p4 lab=clkn}
C {ipin.sym} -400 -760 0 0 {name=p5 lab=run}
C {iopin.sym} -400 -730 0 0 {name=p6 lab=o1p}
C {iopin.sym} -400 -700 0 0 {name=p7 lab=o1n}
C {iopin.sym} -400 -670 0 0 {name=p8 lab=o2p}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=o2n}
C {iopin.sym} -400 -610 0 0 {name=p10 lab=ib}
C {ipin.sym} -400 -580 0 0 {name=p11 lab=on}
C {iopin.sym} -400 -550 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 -520 0 0 {name=p13 lab=vss}

T {---- bias and power-down ----} 0 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -850 0 0 {name=MD l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 -850 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -820 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -850 0 0 {name=l4 lab=vss}
T {200 uA line diode, one 40u/2u finger at the tails' 5 uA per um} 40 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -850 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -880 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 180 -850 0 0 {name=l8 lab=onb}
C {lab_pin.sym} 220 -820 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 220 -850 0 0 {name=l10 lab=vss}
T {small, only pulls the mirror gate to vss} 240 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -900 0 0 {name=MINVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 380 -900 0 0 {name=l12 lab=on}
C {lab_pin.sym} 420 -870 0 0 {name=l13 lab=onb}
C {lab_pin.sym} 420 -900 0 0 {name=l14 lab=vdda}
T {minimum inverter, static} 440 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -780 0 0 {name=MINVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -810 0 0 {name=l15 lab=onb}
C {lab_pin.sym} 380 -780 0 0 {name=l16 lab=on}
C {lab_pin.sym} 420 -750 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 -780 0 0 {name=l18 lab=vss}
T {minimum inverter, static} 440 -760 0 0 0.2 0.2 {}

T {---- reset level ----} 700 -960 0 0 0.25 0.25 {}
T {vrst sits at vdda - 0.3 V in reset, above the clock high level, so QR1 and QR2 take both tails into the split pairs. With run high it drops to about vdda - 1.5 V.} 700 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -880 0 0 {name=RR w=1e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -910 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 700 -850 0 0 {name=l20 lab=vrst}
T {12 k, 0.3 V at 25 uA} 720 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -750 0 0 {name=MR0 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -780 0 0 {name=l21 lab=vrst}
C {lab_pin.sym} 680 -750 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 720 -720 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 -750 0 0 {name=l24 lab=vss}
T {25 uA, an eighth of the diode} 740 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -750 0 0 {name=MRUN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 0 {name=l25 lab=vrst}
C {lab_pin.sym} 980 -750 0 0 {name=l26 lab=run}
C {lab_pin.sym} 1020 -720 0 0 {name=l27 lab=nrun}
C {lab_pin.sym} 1020 -750 0 0 {name=l28 lab=vss}
T {Switch on the drain side. In the source it cut MR1 by 25%.} 1040 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -620 0 0 {name=MR1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -650 0 0 {name=l29 lab=nrun}
C {lab_pin.sym} 980 -620 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1020 -590 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 -620 0 0 {name=l32 lab=vss}
T {100 uA more while running, half the diode} 1040 -640 0 0 0.2 0.2 {}

T {---- clock delay ----} 700 -560 0 0 0.25 0.25 {}
T {The DAC clock reaches the clock pairs through RDP, CDP and RDN, CDN. Both pulses then end 38 to 48 ps after the latch clock edge, so DAC2 still drives the summer while the master samples.} 700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -560 0 0 {name=RDP w=1e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -590 0 0 {name=l98 lab=clkp}
C {lab_pin.sym} 1300 -530 0 0 {name=l99 lab=ckdp}
T {600 ohm, about 9 ps with CDP} 1320 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=CDP model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 0 {name=l102 lab=ckdp}
C {lab_pin.sym} 1400 -470 0 0 {name=l103 lab=vss}
T {15 fF. More delays DAC2's pulse end further but slows every pulse edge, and DAC1's two-emitter clock pair already adds base load} 1420 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -560 0 0 {name=RDN w=1e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -590 0 0 {name=l100 lab=clkn}
C {lab_pin.sym} 1500 -530 0 0 {name=l101 lab=ckdn}
T {matches RDP} 1520 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -500 0 0 {name=CDN model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -530 0 0 {name=l104 lab=ckdn}
C {lab_pin.sym} 1600 -470 0 0 {name=l105 lab=vss}
T {matches CDP} 1620 -510 0 0 0.2 0.2 {}

T {---- DAC1, 2 mA into the tank ----} 0 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -350 0 0 {name=QD1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -380 0 0 {name=l33 lab=o1p}
C {lab_pin.sym} -20 -350 0 0 {name=l34 lab=dp}
C {lab_pin.sym} 20 -320 0 0 {name=l35 lab=e1d}
C {lab_pin.sym} 20 -350 0 0 {name=l36 lab=vss}
T {one emitter at 2 mA, so the load on qp and qn stays that of one emitter} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -350 0 0 {name=QD1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -380 0 0 {name=l37 lab=o1n}
C {lab_pin.sym} 180 -350 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 220 -320 0 0 {name=l39 lab=e1d}
C {lab_pin.sym} 220 -350 0 0 {name=l40 lab=vss}
T {matches QD1P} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -350 0 0 {name=QS1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -380 0 0 {name=l41 lab=o1p}
C {lab_pin.sym} 380 -350 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 420 -320 0 0 {name=l43 lab=e1s}
C {lab_pin.sym} 420 -350 0 0 {name=l44 lab=vss}
T {split pair, 1 mA each in the zero half, matched halves give the zero} 440 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -350 0 0 {name=QS1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -380 0 0 {name=l45 lab=o1n}
C {lab_pin.sym} 580 -350 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 620 -320 0 0 {name=l47 lab=e1s}
C {lab_pin.sym} 620 -350 0 0 {name=l48 lab=vss}
T {matches QS1P} 640 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -220 0 0 {name=QC1D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 -250 0 0 {name=l49 lab=e1d}
C {lab_pin.sym} 80 -220 0 0 {name=l50 lab=ckdn}
C {lab_pin.sym} 120 -190 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 120 -220 0 0 {name=l52 lab=vss}
T {pulse side, on while the clock is low, two emitters for 2 mA} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -220 0 0 {name=QC1S model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 -250 0 0 {name=l53 lab=e1s}
C {lab_pin.sym} 480 -220 0 0 {name=l54 lab=ckdp}
C {lab_pin.sym} 520 -190 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 520 -220 0 0 {name=l56 lab=vss}
T {matches QC1D} 540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -220 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -250 0 0 {name=l57 lab=e1s}
C {lab_pin.sym} 680 -220 0 0 {name=l58 lab=vrst}
C {lab_pin.sym} 720 -190 0 0 {name=l59 lab=t1}
C {lab_pin.sym} 720 -220 0 0 {name=l60 lab=vss}
T {reset steal, speed not needed} 740 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MT1 l=2u w=400u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l61 lab=t1}
C {lab_pin.sym} 280 -100 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 320 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l64 lab=vss}
T {2 mA, ten times the diode in 50 um fingers. L = 2 um holds the ratio at the 0.4 V left at slow_cold, and few wide fingers keep the extracted device count low} 340 -120 0 0 0.2 0.2 {}

T {---- DAC2, 0.5 mA into the summer termination ----} 1000 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 -350 0 0 {name=QD2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -380 0 0 {name=l65 lab=o2p}
C {lab_pin.sym} 1020 -320 0 0 {name=l67 lab=e2d}
C {lab_pin.sym} 1020 -350 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 980 -350 0 0 {name=l66 lab=dp}
T {one emitter at 0.5 mA} 1040 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -350 0 0 {name=QD2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -380 0 0 {name=l70 lab=o2n}
C {lab_pin.sym} 1180 -350 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 1220 -320 0 0 {name=l72 lab=e2d}
C {lab_pin.sym} 1220 -350 0 0 {name=l73 lab=vss}
T {matches QD2P} 1240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -350 0 0 {name=QS2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -380 0 0 {name=l74 lab=o2p}
C {lab_pin.sym} 1380 -350 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 1420 -320 0 0 {name=l76 lab=e2s}
C {lab_pin.sym} 1420 -350 0 0 {name=l77 lab=vss}
T {split pair} 1440 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -350 0 0 {name=QS2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -380 0 0 {name=l78 lab=o2n}
C {lab_pin.sym} 1580 -350 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 1620 -320 0 0 {name=l80 lab=e2s}
C {lab_pin.sym} 1620 -350 0 0 {name=l81 lab=vss}
T {matches QS2P} 1640 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -220 0 0 {name=QC2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -250 0 0 {name=l82 lab=e2d}
C {lab_pin.sym} 1080 -220 0 0 {name=l83 lab=ckdn}
C {lab_pin.sym} 1120 -190 0 0 {name=l84 lab=t2}
C {lab_pin.sym} 1120 -220 0 0 {name=l85 lab=vss}
T {pulse side} 1140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -220 0 0 {name=QC2S model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -250 0 0 {name=l86 lab=e2s}
C {lab_pin.sym} 1480 -220 0 0 {name=l87 lab=ckdp}
C {lab_pin.sym} 1520 -190 0 0 {name=l88 lab=t2}
C {lab_pin.sym} 1520 -220 0 0 {name=l89 lab=vss}
T {matches QC2D} 1540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 -220 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -250 0 0 {name=l90 lab=e2s}
C {lab_pin.sym} 1680 -220 0 0 {name=l91 lab=vrst}
C {lab_pin.sym} 1720 -190 0 0 {name=l92 lab=t2}
C {lab_pin.sym} 1720 -220 0 0 {name=l93 lab=vss}
T {reset steal} 1740 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MT2 l=2u w=100u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l94 lab=t2}
C {lab_pin.sym} 1280 -100 0 0 {name=l95 lab=ib}
C {lab_pin.sym} 1320 -70 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l97 lab=vss}
T {0.5 mA, fingers as MT1} 1340 -120 0 0 0.2 0.2 {}
