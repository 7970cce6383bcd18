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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -850 0 0 {name=MD l=2u w=20u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 -850 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -820 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -850 0 0 {name=l4 lab=vss}
T {200 uA line diode, two 100 uA fingers of 20u/2u, the unit of every tail} 40 -900 0 0 0.2 0.2 {}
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

T {---- master input and regeneration units ----} 0 -2300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -2200 0 0 {name=QMI1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -2230 0 0 {name=l200 lab=mn}
C {lab_pin.sym} -20 -2200 0 0 {name=l201 lab=inp}
C {lab_pin.sym} 20 -2170 0 0 {name=l202 lab=ei1_1}
C {lab_pin.sym} 20 -2200 0 0 {name=l203 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -2100 0 0 {name=REI1_1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -2130 0 0 {name=l204 lab=ei1_1}
C {lab_pin.sym} 20 -2070 0 0 {name=l205 lab=emi}
T {input pair, one of 8 units a side at 62.5 uA, each its own draw} 40 -2250 0 0 0.2 0.2 {}
T {100 ohm ballast keeps the unit apart from its neighbours after extraction} 40 -2120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -2200 0 0 {name=QMI1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -2230 0 0 {name=l206 lab=mn}
C {lab_pin.sym} 140 -2200 0 0 {name=l207 lab=inp}
C {lab_pin.sym} 180 -2170 0 0 {name=l208 lab=ei1_2}
C {lab_pin.sym} 180 -2200 0 0 {name=l209 lab=vss}
C {sg13g2_pr/rppd.sym} 180 -2100 0 0 {name=REI1_2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -2130 0 0 {name=l210 lab=ei1_2}
C {lab_pin.sym} 180 -2070 0 0 {name=l211 lab=emi}
T {unit 2 and its ballast, as unit 1} 200 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 -2200 0 0 {name=QMI1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -2230 0 0 {name=l212 lab=mn}
C {lab_pin.sym} 300 -2200 0 0 {name=l213 lab=inp}
C {lab_pin.sym} 340 -2170 0 0 {name=l214 lab=ei1_3}
C {lab_pin.sym} 340 -2200 0 0 {name=l215 lab=vss}
C {sg13g2_pr/rppd.sym} 340 -2100 0 0 {name=REI1_3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -2130 0 0 {name=l216 lab=ei1_3}
C {lab_pin.sym} 340 -2070 0 0 {name=l217 lab=emi}
T {unit 3 and its ballast, as unit 1} 360 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -2200 0 0 {name=QMI1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -2230 0 0 {name=l218 lab=mn}
C {lab_pin.sym} 460 -2200 0 0 {name=l219 lab=inp}
C {lab_pin.sym} 500 -2170 0 0 {name=l220 lab=ei1_4}
C {lab_pin.sym} 500 -2200 0 0 {name=l221 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -2100 0 0 {name=REI1_4 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -2130 0 0 {name=l222 lab=ei1_4}
C {lab_pin.sym} 500 -2070 0 0 {name=l223 lab=emi}
T {unit 4 and its ballast, as unit 1} 520 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 -2200 0 0 {name=QMI1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -2230 0 0 {name=l224 lab=mn}
C {lab_pin.sym} 620 -2200 0 0 {name=l225 lab=inp}
C {lab_pin.sym} 660 -2170 0 0 {name=l226 lab=ei1_5}
C {lab_pin.sym} 660 -2200 0 0 {name=l227 lab=vss}
C {sg13g2_pr/rppd.sym} 660 -2100 0 0 {name=REI1_5 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -2130 0 0 {name=l228 lab=ei1_5}
C {lab_pin.sym} 660 -2070 0 0 {name=l229 lab=emi}
T {unit 5 and its ballast, as unit 1} 680 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -2200 0 0 {name=QMI1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -2230 0 0 {name=l230 lab=mn}
C {lab_pin.sym} 780 -2200 0 0 {name=l231 lab=inp}
C {lab_pin.sym} 820 -2170 0 0 {name=l232 lab=ei1_6}
C {lab_pin.sym} 820 -2200 0 0 {name=l233 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -2100 0 0 {name=REI1_6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -2130 0 0 {name=l234 lab=ei1_6}
C {lab_pin.sym} 820 -2070 0 0 {name=l235 lab=emi}
T {unit 6 and its ballast, as unit 1} 840 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 -2200 0 0 {name=QMI1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -2230 0 0 {name=l236 lab=mn}
C {lab_pin.sym} 940 -2200 0 0 {name=l237 lab=inp}
C {lab_pin.sym} 980 -2170 0 0 {name=l238 lab=ei1_7}
C {lab_pin.sym} 980 -2200 0 0 {name=l239 lab=vss}
C {sg13g2_pr/rppd.sym} 980 -2100 0 0 {name=REI1_7 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -2130 0 0 {name=l240 lab=ei1_7}
C {lab_pin.sym} 980 -2070 0 0 {name=l241 lab=emi}
T {unit 7 and its ballast, as unit 1} 1000 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 -2200 0 0 {name=QMI1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -2230 0 0 {name=l242 lab=mn}
C {lab_pin.sym} 1100 -2200 0 0 {name=l243 lab=inp}
C {lab_pin.sym} 1140 -2170 0 0 {name=l244 lab=ei1_8}
C {lab_pin.sym} 1140 -2200 0 0 {name=l245 lab=vss}
C {sg13g2_pr/rppd.sym} 1140 -2100 0 0 {name=REI1_8 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -2130 0 0 {name=l246 lab=ei1_8}
C {lab_pin.sym} 1140 -2070 0 0 {name=l247 lab=emi}
T {unit 8 and its ballast, as unit 1} 1160 -2250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -1940 0 0 {name=QMI2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -1970 0 0 {name=l248 lab=mp}
C {lab_pin.sym} -20 -1940 0 0 {name=l249 lab=inn}
C {lab_pin.sym} 20 -1910 0 0 {name=l250 lab=ei2_1}
C {lab_pin.sym} 20 -1940 0 0 {name=l251 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -1840 0 0 {name=REI2_1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -1870 0 0 {name=l252 lab=ei2_1}
C {lab_pin.sym} 20 -1810 0 0 {name=l253 lab=emi}
T {matches QMI1} 40 -1990 0 0 0.2 0.2 {}
T {100 ohm ballast keeps the unit apart from its neighbours after extraction} 40 -1860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -1940 0 0 {name=QMI2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -1970 0 0 {name=l254 lab=mp}
C {lab_pin.sym} 140 -1940 0 0 {name=l255 lab=inn}
C {lab_pin.sym} 180 -1910 0 0 {name=l256 lab=ei2_2}
C {lab_pin.sym} 180 -1940 0 0 {name=l257 lab=vss}
C {sg13g2_pr/rppd.sym} 180 -1840 0 0 {name=REI2_2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -1870 0 0 {name=l258 lab=ei2_2}
C {lab_pin.sym} 180 -1810 0 0 {name=l259 lab=emi}
T {unit 2 and its ballast, as unit 1} 200 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 -1940 0 0 {name=QMI2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -1970 0 0 {name=l260 lab=mp}
C {lab_pin.sym} 300 -1940 0 0 {name=l261 lab=inn}
C {lab_pin.sym} 340 -1910 0 0 {name=l262 lab=ei2_3}
C {lab_pin.sym} 340 -1940 0 0 {name=l263 lab=vss}
C {sg13g2_pr/rppd.sym} 340 -1840 0 0 {name=REI2_3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -1870 0 0 {name=l264 lab=ei2_3}
C {lab_pin.sym} 340 -1810 0 0 {name=l265 lab=emi}
T {unit 3 and its ballast, as unit 1} 360 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -1940 0 0 {name=QMI2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -1970 0 0 {name=l266 lab=mp}
C {lab_pin.sym} 460 -1940 0 0 {name=l267 lab=inn}
C {lab_pin.sym} 500 -1910 0 0 {name=l268 lab=ei2_4}
C {lab_pin.sym} 500 -1940 0 0 {name=l269 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -1840 0 0 {name=REI2_4 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -1870 0 0 {name=l270 lab=ei2_4}
C {lab_pin.sym} 500 -1810 0 0 {name=l271 lab=emi}
T {unit 4 and its ballast, as unit 1} 520 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 -1940 0 0 {name=QMI2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -1970 0 0 {name=l272 lab=mp}
C {lab_pin.sym} 620 -1940 0 0 {name=l273 lab=inn}
C {lab_pin.sym} 660 -1910 0 0 {name=l274 lab=ei2_5}
C {lab_pin.sym} 660 -1940 0 0 {name=l275 lab=vss}
C {sg13g2_pr/rppd.sym} 660 -1840 0 0 {name=REI2_5 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -1870 0 0 {name=l276 lab=ei2_5}
C {lab_pin.sym} 660 -1810 0 0 {name=l277 lab=emi}
T {unit 5 and its ballast, as unit 1} 680 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -1940 0 0 {name=QMI2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -1970 0 0 {name=l278 lab=mp}
C {lab_pin.sym} 780 -1940 0 0 {name=l279 lab=inn}
C {lab_pin.sym} 820 -1910 0 0 {name=l280 lab=ei2_6}
C {lab_pin.sym} 820 -1940 0 0 {name=l281 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -1840 0 0 {name=REI2_6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -1870 0 0 {name=l282 lab=ei2_6}
C {lab_pin.sym} 820 -1810 0 0 {name=l283 lab=emi}
T {unit 6 and its ballast, as unit 1} 840 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 -1940 0 0 {name=QMI2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -1970 0 0 {name=l284 lab=mp}
C {lab_pin.sym} 940 -1940 0 0 {name=l285 lab=inn}
C {lab_pin.sym} 980 -1910 0 0 {name=l286 lab=ei2_7}
C {lab_pin.sym} 980 -1940 0 0 {name=l287 lab=vss}
C {sg13g2_pr/rppd.sym} 980 -1840 0 0 {name=REI2_7 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -1870 0 0 {name=l288 lab=ei2_7}
C {lab_pin.sym} 980 -1810 0 0 {name=l289 lab=emi}
T {unit 7 and its ballast, as unit 1} 1000 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 -1940 0 0 {name=QMI2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -1970 0 0 {name=l290 lab=mp}
C {lab_pin.sym} 1100 -1940 0 0 {name=l291 lab=inn}
C {lab_pin.sym} 1140 -1910 0 0 {name=l292 lab=ei2_8}
C {lab_pin.sym} 1140 -1940 0 0 {name=l293 lab=vss}
C {sg13g2_pr/rppd.sym} 1140 -1840 0 0 {name=REI2_8 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -1870 0 0 {name=l294 lab=ei2_8}
C {lab_pin.sym} 1140 -1810 0 0 {name=l295 lab=emi}
T {unit 8 and its ballast, as unit 1} 1160 -1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -1680 0 0 {name=QML1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -1710 0 0 {name=l296 lab=mn}
C {lab_pin.sym} -20 -1680 0 0 {name=l297 lab=mp}
C {lab_pin.sym} 20 -1650 0 0 {name=l298 lab=el1_1}
C {lab_pin.sym} 20 -1680 0 0 {name=l299 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -1580 0 0 {name=REL1_1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -1610 0 0 {name=l300 lab=el1_1}
C {lab_pin.sym} 20 -1550 0 0 {name=l301 lab=eml}
T {regeneration pair, 8 units a side as QMI1} 40 -1730 0 0 0.2 0.2 {}
T {100 ohm ballast keeps the unit apart from its neighbours after extraction} 40 -1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -1680 0 0 {name=QML1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -1710 0 0 {name=l302 lab=mn}
C {lab_pin.sym} 140 -1680 0 0 {name=l303 lab=mp}
C {lab_pin.sym} 180 -1650 0 0 {name=l304 lab=el1_2}
C {lab_pin.sym} 180 -1680 0 0 {name=l305 lab=vss}
C {sg13g2_pr/rppd.sym} 180 -1580 0 0 {name=REL1_2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -1610 0 0 {name=l306 lab=el1_2}
C {lab_pin.sym} 180 -1550 0 0 {name=l307 lab=eml}
T {unit 2 and its ballast, as unit 1} 200 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 -1680 0 0 {name=QML1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -1710 0 0 {name=l308 lab=mn}
C {lab_pin.sym} 300 -1680 0 0 {name=l309 lab=mp}
C {lab_pin.sym} 340 -1650 0 0 {name=l310 lab=el1_3}
C {lab_pin.sym} 340 -1680 0 0 {name=l311 lab=vss}
C {sg13g2_pr/rppd.sym} 340 -1580 0 0 {name=REL1_3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -1610 0 0 {name=l312 lab=el1_3}
C {lab_pin.sym} 340 -1550 0 0 {name=l313 lab=eml}
T {unit 3 and its ballast, as unit 1} 360 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -1680 0 0 {name=QML1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -1710 0 0 {name=l314 lab=mn}
C {lab_pin.sym} 460 -1680 0 0 {name=l315 lab=mp}
C {lab_pin.sym} 500 -1650 0 0 {name=l316 lab=el1_4}
C {lab_pin.sym} 500 -1680 0 0 {name=l317 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -1580 0 0 {name=REL1_4 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -1610 0 0 {name=l318 lab=el1_4}
C {lab_pin.sym} 500 -1550 0 0 {name=l319 lab=eml}
T {unit 4 and its ballast, as unit 1} 520 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 -1680 0 0 {name=QML1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -1710 0 0 {name=l320 lab=mn}
C {lab_pin.sym} 620 -1680 0 0 {name=l321 lab=mp}
C {lab_pin.sym} 660 -1650 0 0 {name=l322 lab=el1_5}
C {lab_pin.sym} 660 -1680 0 0 {name=l323 lab=vss}
C {sg13g2_pr/rppd.sym} 660 -1580 0 0 {name=REL1_5 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -1610 0 0 {name=l324 lab=el1_5}
C {lab_pin.sym} 660 -1550 0 0 {name=l325 lab=eml}
T {unit 5 and its ballast, as unit 1} 680 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -1680 0 0 {name=QML1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -1710 0 0 {name=l326 lab=mn}
C {lab_pin.sym} 780 -1680 0 0 {name=l327 lab=mp}
C {lab_pin.sym} 820 -1650 0 0 {name=l328 lab=el1_6}
C {lab_pin.sym} 820 -1680 0 0 {name=l329 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -1580 0 0 {name=REL1_6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -1610 0 0 {name=l330 lab=el1_6}
C {lab_pin.sym} 820 -1550 0 0 {name=l331 lab=eml}
T {unit 6 and its ballast, as unit 1} 840 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 -1680 0 0 {name=QML1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -1710 0 0 {name=l332 lab=mn}
C {lab_pin.sym} 940 -1680 0 0 {name=l333 lab=mp}
C {lab_pin.sym} 980 -1650 0 0 {name=l334 lab=el1_7}
C {lab_pin.sym} 980 -1680 0 0 {name=l335 lab=vss}
C {sg13g2_pr/rppd.sym} 980 -1580 0 0 {name=REL1_7 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -1610 0 0 {name=l336 lab=el1_7}
C {lab_pin.sym} 980 -1550 0 0 {name=l337 lab=eml}
T {unit 7 and its ballast, as unit 1} 1000 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 -1680 0 0 {name=QML1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -1710 0 0 {name=l338 lab=mn}
C {lab_pin.sym} 1100 -1680 0 0 {name=l339 lab=mp}
C {lab_pin.sym} 1140 -1650 0 0 {name=l340 lab=el1_8}
C {lab_pin.sym} 1140 -1680 0 0 {name=l341 lab=vss}
C {sg13g2_pr/rppd.sym} 1140 -1580 0 0 {name=REL1_8 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -1610 0 0 {name=l342 lab=el1_8}
C {lab_pin.sym} 1140 -1550 0 0 {name=l343 lab=eml}
T {unit 8 and its ballast, as unit 1} 1160 -1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -1420 0 0 {name=QML2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -1450 0 0 {name=l344 lab=mp}
C {lab_pin.sym} -20 -1420 0 0 {name=l345 lab=mn}
C {lab_pin.sym} 20 -1390 0 0 {name=l346 lab=el2_1}
C {lab_pin.sym} 20 -1420 0 0 {name=l347 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -1320 0 0 {name=REL2_1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -1350 0 0 {name=l348 lab=el2_1}
C {lab_pin.sym} 20 -1290 0 0 {name=l349 lab=eml}
T {matches QML1} 40 -1470 0 0 0.2 0.2 {}
T {100 ohm ballast keeps the unit apart from its neighbours after extraction} 40 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -1420 0 0 {name=QML2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -1450 0 0 {name=l350 lab=mp}
C {lab_pin.sym} 140 -1420 0 0 {name=l351 lab=mn}
C {lab_pin.sym} 180 -1390 0 0 {name=l352 lab=el2_2}
C {lab_pin.sym} 180 -1420 0 0 {name=l353 lab=vss}
C {sg13g2_pr/rppd.sym} 180 -1320 0 0 {name=REL2_2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -1350 0 0 {name=l354 lab=el2_2}
C {lab_pin.sym} 180 -1290 0 0 {name=l355 lab=eml}
T {unit 2 and its ballast, as unit 1} 200 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 -1420 0 0 {name=QML2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -1450 0 0 {name=l356 lab=mp}
C {lab_pin.sym} 300 -1420 0 0 {name=l357 lab=mn}
C {lab_pin.sym} 340 -1390 0 0 {name=l358 lab=el2_3}
C {lab_pin.sym} 340 -1420 0 0 {name=l359 lab=vss}
C {sg13g2_pr/rppd.sym} 340 -1320 0 0 {name=REL2_3 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -1350 0 0 {name=l360 lab=el2_3}
C {lab_pin.sym} 340 -1290 0 0 {name=l361 lab=eml}
T {unit 3 and its ballast, as unit 1} 360 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -1420 0 0 {name=QML2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -1450 0 0 {name=l362 lab=mp}
C {lab_pin.sym} 460 -1420 0 0 {name=l363 lab=mn}
C {lab_pin.sym} 500 -1390 0 0 {name=l364 lab=el2_4}
C {lab_pin.sym} 500 -1420 0 0 {name=l365 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -1320 0 0 {name=REL2_4 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -1350 0 0 {name=l366 lab=el2_4}
C {lab_pin.sym} 500 -1290 0 0 {name=l367 lab=eml}
T {unit 4 and its ballast, as unit 1} 520 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 -1420 0 0 {name=QML2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -1450 0 0 {name=l368 lab=mp}
C {lab_pin.sym} 620 -1420 0 0 {name=l369 lab=mn}
C {lab_pin.sym} 660 -1390 0 0 {name=l370 lab=el2_5}
C {lab_pin.sym} 660 -1420 0 0 {name=l371 lab=vss}
C {sg13g2_pr/rppd.sym} 660 -1320 0 0 {name=REL2_5 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -1350 0 0 {name=l372 lab=el2_5}
C {lab_pin.sym} 660 -1290 0 0 {name=l373 lab=eml}
T {unit 5 and its ballast, as unit 1} 680 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -1420 0 0 {name=QML2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -1450 0 0 {name=l374 lab=mp}
C {lab_pin.sym} 780 -1420 0 0 {name=l375 lab=mn}
C {lab_pin.sym} 820 -1390 0 0 {name=l376 lab=el2_6}
C {lab_pin.sym} 820 -1420 0 0 {name=l377 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -1320 0 0 {name=REL2_6 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -1350 0 0 {name=l378 lab=el2_6}
C {lab_pin.sym} 820 -1290 0 0 {name=l379 lab=eml}
T {unit 6 and its ballast, as unit 1} 840 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 -1420 0 0 {name=QML2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -1450 0 0 {name=l380 lab=mp}
C {lab_pin.sym} 940 -1420 0 0 {name=l381 lab=mn}
C {lab_pin.sym} 980 -1390 0 0 {name=l382 lab=el2_7}
C {lab_pin.sym} 980 -1420 0 0 {name=l383 lab=vss}
C {sg13g2_pr/rppd.sym} 980 -1320 0 0 {name=REL2_7 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -1350 0 0 {name=l384 lab=el2_7}
C {lab_pin.sym} 980 -1290 0 0 {name=l385 lab=eml}
T {unit 7 and its ballast, as unit 1} 1000 -1470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 -1420 0 0 {name=QML2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -1450 0 0 {name=l386 lab=mp}
C {lab_pin.sym} 1100 -1420 0 0 {name=l387 lab=mn}
C {lab_pin.sym} 1140 -1390 0 0 {name=l388 lab=el2_8}
C {lab_pin.sym} 1140 -1420 0 0 {name=l389 lab=vss}
C {sg13g2_pr/rppd.sym} 1140 -1320 0 0 {name=REL2_8 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -1350 0 0 {name=l390 lab=el2_8}
C {lab_pin.sym} 1140 -1290 0 0 {name=l391 lab=eml}
T {unit 8 and its ballast, as unit 1} 1160 -1470 0 0 0.2 0.2 {}

T {---- master latch, tracks while the clock is low ----} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -480 0 0 {name=RMP w=2e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -510 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 100 -450 0 0 {name=l18 lab=mp}
T {200 ohm, 0.2 V swing at 1 mA keeps the latch base-collector under 0.3 V} 120 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -480 0 0 {name=RMN w=2e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -510 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 300 -450 0 0 {name=l20 lab=mn}
T {matches RMP} 320 -500 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MTM l=2u w=20u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l45 lab=tm}
C {lab_pin.sym} 280 -100 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 320 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l48 lab=vss}
T {10 fingers, 1 mA. L = 2 um holds the ratio within 3.5% at the 0.4 V left at slow_cold. One finger a unit keeps the extracted device count low.} 340 -120 0 0 0.2 0.2 {}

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
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -30 0 0 {name=MTS l=2u w=20u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -60 0 0 {name=l89 lab=ts}
C {lab_pin.sym} 1380 -30 0 0 {name=l90 lab=ib}
C {lab_pin.sym} 1420 0 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l92 lab=vss}
T {5 fingers, 0.5 mA} 1440 -50 0 0 0.2 0.2 {}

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
C {sg13g2_pr/sg13_hv_nmos.sym} 100 330 0 0 {name=MOP l=2u w=20u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 300 0 0 {name=l101 lab=doutp}
C {lab_pin.sym} 80 330 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 120 360 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 120 330 0 0 {name=l104 lab=vss}
T {5 fingers, 0.5 mA, 0.2 V fall into 100 fF in 40 ps} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 330 0 0 {name=MON l=2u w=20u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 300 0 0 {name=l105 lab=doutn}
C {lab_pin.sym} 380 330 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 420 360 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l108 lab=vss}
T {matches MOP} 440 350 0 0 0.2 0.2 {}
