* =============================================================================
* dac_parts.inc      clock, comparator and DACs on their real loads
* =============================================================================
* The including deck sets: cmp_dc and cmp_amp (comparator input, differential
* offset and 125 MHz peak, V), c0..c3 and g0..g2 (resonator trim bits, 0 or 1).
* The DAC currents are sensed at o1p, o1n, o2p and o2n by vs1p, vs1n, vs2p and
* vs2n, and the latch and DAC clocks are latp/latn and dacp/dacn.

* -----------------------------------------------------------------------------
* Supplies ramp from zero, enables follow
* -----------------------------------------------------------------------------
* The cold operating point of these blocks does not converge, so the run starts
* with the supplies off. Enable follows the ramp at once, because the DAC tails
* take 33 ns (tt) to 38 ns (slow_cold) to reach 1% of their final current.
vdda  vdda  0 pwl(0 0 5n {vdd})
vbsup vbsup 0 pwl(0 0 5n {vdd})
von   on    0 pwl(0 0 6n 0 6.1n {vdd})
vrun  run   0 pwl(0 0 20n 0 20.1n {vdd})

* -----------------------------------------------------------------------------
* PTAT current into the bias block
* -----------------------------------------------------------------------------
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15
xbias ibias on ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias

* -----------------------------------------------------------------------------
* 1 GHz clock, 400 mVpp differential, 50 ps edges, 50 ohm and 2 pF coupling
* -----------------------------------------------------------------------------
vck_p ck_src_p 0 pulse(-0.1 0.1 0 50p 50p 450p 1n)
vck_n ck_src_n 0 pulse(0.1 -0.1 0 50p 50p 450p 1n)
rck_p ck_src_p ck_ac_p 50
rck_n ck_src_n ck_ac_n 50
cck_p ck_ac_p  ckp 2p
cck_n ck_ac_n  ckn 2p
xclk  ckp ckn latp latn dacp dacn ib_clk on vdda 0 clock_rx

* -----------------------------------------------------------------------------
* Comparator, driven from the summer's output level and load resistance
* -----------------------------------------------------------------------------
vin_cm  in_cm  0     pwl(0 0 5n {vdd - 0.15})
vin_p   src_p  in_cm sin({cmp_dc / 2}  {cmp_amp / 2}  125meg 0.5n 0 0)
vin_n   src_n  in_cm sin({-cmp_dc / 2} {-cmp_amp / 2} 125meg 0.5n 0 0)
rin_p   src_p  cmpp  188
rin_n   src_n  cmpn  188
xcmp    cmpp cmpn latp latn qp qn doutp doutn ib_cmp on vdda 0 comparator
cdout_p doutp  0     100f
cdout_n doutn  0     100f

* -----------------------------------------------------------------------------
* DACs, outputs sensed
* -----------------------------------------------------------------------------
xdac qp qn dacp dacn run o1p o1n o2p o2n ib_dac on vdda 0 dac
vs1p tankp o1p 0
vs1n tankn o1n 0
vs2p d2p   o2p 0
vs2n d2n   o2n 0

* -----------------------------------------------------------------------------
* DAC1 load: coil, input stage, resonator and coupling high-pass on the tank
* -----------------------------------------------------------------------------
lcoil_p vdda    coil_p 10n
rcoil_p coil_p  tankp  3.14
lcoil_n vdda    coil_n 10n
rcoil_n coil_n  tankn  3.14

* A quiet input source at the power-down level of the pins, so the couplings
* start empty as in the macro's application.
vgm_ref gm_ref  0      pwl(0 0 5n {vdd})
rgm_p   gm_ref  gm_ac_p 50
rgm_n   gm_ref  gm_ac_n 50
cgm_p   gm_ac_p gmp    20p
cgm_n   gm_ac_n gmn    20p
xgm     gmp gmn tankp tankn ib_gm on vdda 0 input_gm

vct0 ct0 0 pwl(0 0 5n {c0 * vdd})
vct1 ct1 0 pwl(0 0 5n {c1 * vdd})
vct2 ct2 0 pwl(0 0 5n {c2 * vdd})
vct3 ct3 0 pwl(0 0 5n {c3 * vdd})
vgt0 gt0 0 pwl(0 0 5n {g0 * vdd})
vgt1 gt1 0 pwl(0 0 5n {g1 * vdd})
vgt2 gt2 0 pwl(0 0 5n {g2 * vdd})
xres tankp tankn ib_res on ct0 ct1 ct2 ct3 gt0 gt1 gt2 vdda 0 resonator
xhpf tankp tankn hp hn vb_sum 0 coupling_hpf

* -----------------------------------------------------------------------------
* DAC2 load: the summer, whose pair B terminations take the pulses
* -----------------------------------------------------------------------------
* The summer's outputs carry the comparator's input capacitance, an estimate.
xsum   hp hn d2p d2n sump sumn vb_sum ib_sum on vdda 0 summer
csum_p sump 0 50f
csum_n sumn 0 50f

* -----------------------------------------------------------------------------
* Estimated wire loads, as in the core
* -----------------------------------------------------------------------------
cw_tp  tankp 0 60f
cw_tn  tankn 0 60f
cw_sp  cmpp  0 15f
cw_sn  cmpn  0 15f
cw_qp  qp    0 20f
cw_qn  qn    0 20f
cw_klp latp  0 15f
cw_kln latn  0 15f
cw_kdp dacp  0 20f
cw_kdn dacn  0 20f
cw_d2p d2p   0 15f
cw_d2n d2n   0 15f
