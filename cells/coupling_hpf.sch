v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
coupling_hpf.sch   tank to summer coupling high-pass
========================================================} -160 -340 0 0 0.3 0.3 {}
T {Rcor*(Ccor + Cin) = L/Rs = 3.18 ns, with about 224 fF of summer input per side at tt} -160 -230 0 0 0.2 0.2 {}
C {iopin.sym} -140 -160 0 0 {name=p1 lab=tankp}
C {iopin.sym} -140 -130 0 0 {name=p2 lab=tankn}
C {opin.sym} -100 -100 0 0 {name=p3 lab=outp}
C {opin.sym} -100 -70 0 0 {name=p4 lab=outn}
C {ipin.sym} -140 -40 0 0 {name=p5 lab=vb}
C {iopin.sym} -140 -10 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C1 model=cap_cmim w=30.13e-6 l=30.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=p7 lab=tankp}
C {lab_pin.sym} 100 -70 0 0 {name=p8 lab=outp}
T {Ccor 1.366 pF} 120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 30 0 0 {name=R1 w=2e-6 l=15.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 0 0 0 {name=p9 lab=outp}
C {lab_pin.sym} 100 60 0 0 {name=p10 lab=vb}
T {Rcor 2.0 kohm, wide for matching} 120 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C2 model=cap_cmim w=30.13e-6 l=30.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=p11 lab=tankn}
C {lab_pin.sym} 300 -70 0 0 {name=p12 lab=outn}
T {Ccor, as C1} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 30 0 0 {name=R2 w=2e-6 l=15.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 0 0 0 {name=p13 lab=outn}
C {lab_pin.sym} 300 60 0 0 {name=p14 lab=vb}
T {Rcor, as R1} 320 20 0 0 0.2 0.2 {}
