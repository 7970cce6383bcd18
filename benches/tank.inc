* =============================================================================
* tank.inc      blocks on the tank, biased, trims at the vdda level
* =============================================================================
* The DAC and clock receiver stay out: with them the operating point of the core
* does not converge. DAC1's collectors are a 30 fF estimate per side, the
* comparator input 50 fF per side.
.include $ROOT/benches/bias_static.inc

* coil, Q = 5 at 250 MHz
lcoil_p tankp  coil_p 10n
rcoil_p coil_p vdda   3.14
lcoil_n tankn  coil_n 10n
rcoil_n coil_n vdda   3.14

* input source impedance and coupling
rin_p in_ac_p 0     50
rin_n in_ac_n 0     50
cin_p in_ac_p inp   20p
cin_n in_ac_n inn   20p

* trims at the vdda level
vct0 ct0 0 {c0 * vdd}
vct1 ct1 0 {c1 * vdd}
vct2 ct2 0 {c2 * vdd}
vct3 ct3 0 {c3 * vdd}
vgt0 gt0 0 {g0 * vdd}
vgt1 gt1 0 {g1 * vdd}
vgt2 gt2 0 {g2 * vdd}

xgm  inp inn tankp tankn ib_gm vdda vdda 0 input_gm
xres tankp tankn ib_res vdda ct0 ct1 ct2 ct3 gt0 gt1 gt2 vdda 0 resonator
xhpf tankp tankn hp hn vb_sum 0 coupling_hpf
xsum hp hn d2p d2n sp sn vb_sum ib_sum vdda vdda 0 summer

* next-stage loads
cdac_p  tankp 0 30f
cdac_n  tankn 0 30f
ccmp_p  sp    0 50f
ccmp_n  sn    0 50f
cdac2_p d2p   0 20f
cdac2_n d2n   0 20f
