v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_shift.sch
Logic to analog supply level shifter
------------------------------------------------------------} -400 -620 0 0 0.3 0.3 {}
T {-- Ports ----------------} -400 -440 0 0 0.25 0.25 {}
T {-- Input inverter on a local rail ----------------} -40 -320 0 0 0.25 0.25 {}
T {-- Cross-coupled stage ----------------} 360 -320 0 0 0.25 0.25 {}
T {-- Output inverter ----------------} 1160 -320 0 0 0.25 0.25 {}
T {C1 and C2 preset x high and xb low while vdda ramps with vddl absent,
so out comes up 0 (off). The wide MN2 leaks more than MP2 and keeps xb low afterwards.} 360 200 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vloc}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vloc}
T {small, drives one gate} 40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -300 0 0 {name=RLS w=0.5e-6 l=7.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l40 lab=vddl}
C {lab_pin.sym} -200 -270 0 0 {name=l41 lab=vloc}
T {4 kohm. The inverter runs 40 mV below vddl, so its
edge kicks stay inside 1.32 V at the top of the vddl range.} -180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=RBL w=0.5e-6 l=233e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -130 0 0 {name=l42 lab=vloc}
C {lab_pin.sym} -200 -70 0 0 {name=l43 lab=vss}
T {128 kohm bleed, 10 uA sets the drop} -180 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=CLS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l44 lab=vloc}
C {lab_pin.sym} -200 130 0 0 {name=l45 lab=vss}
T {0.6 pF holds vloc through the edges} -180 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {half of MLP} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l37 lab=inb}
C {lab_pin.sym} 200 30 0 0 {name=l38 lab=vss}
T {150 fF. Fast input edges kick inb past
vddl through the inverter's own Cgd, this
holds MLP and MLN within 1.32 V.} 220 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=xb}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=x}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vdda}
T {Weak, MN1 must win at
1.08 V gate and 2.75 V vdda} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=x}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=xb}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdda}
T {as MP1} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
T {8x MP1 width} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=xb}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
T {as MN1} 640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 800 -170 0 0 {name=l26 lab=x}
T {minimum size, 37 fF} 820 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l27 lab=xb}
C {lab_pin.sym} 800 30 0 0 {name=l28 lab=vss}
T {as C1} 820 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MOP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 lab=vdda}
T {drives a few hv gates} 1240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
T {half of MOP} 1240 30 0 0 0.2 0.2 {}
