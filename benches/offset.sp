* =============================================================================
* offset.sp      summer path and bare comparator around their flip points
* =============================================================================
* Both paths start from the operating point with everything enabled, so every
* trial's first decision has no earlier decision in the latch. The summer input
* is set by a differential test current through Rcor, the bare comparator's by a
* source through 188 ohm at the summer output level.

* -----------------------------------------------------------------------------
* Supplies, bias and the tank side
* -----------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vbsup vbsup 0 {vdd}
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15
xbias ibias vdda ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias
bbias2 vbsup ibias2 i = 50u * (temper + 273.15) / 300.15
xbias2 ibias2 vdda ib_gm2 ib_res2 ib_sum2 ib_cmp2 ib_dac2 ib_clk2 vdda 0 bias
* coil series loss to the centre tap
rcoil_p vdda tankp 3.14
rcoil_n vdda tankn 3.14

* -----------------------------------------------------------------------------
* 1 GHz clock, 400 mVpp differential, 50 ps edges, 50 ohm, DC coupled
* -----------------------------------------------------------------------------
* The clock pins are driven at their bias level, so the operating point has the clock
* low with the master tracking, and the first sampling edge comes at 0.45 ns. With
* the application's AC coupling the operating point holds the receiver balanced,
* where it does not converge at fast_hot.
vck_cm ck_cm 0 {vdd - 0.5}
vck_p ck_cm ckp_src pulse(0.1 -0.1 0.45n 50p 50p 450p 1n)
vck_n ck_cm ckn_src pulse(-0.1 0.1 0.45n 50p 50p 450p 1n)
rck_p ckp_src ckp 50
rck_n ckn_src ckn 50
xclk  ckp ckn latp latn dacp dacn ib_clk vdda vdda 0 clock_rx

* -----------------------------------------------------------------------------
* Summer path as in the core, DACs in reset into their next stages
* -----------------------------------------------------------------------------
itest hn hp dc 0
xhpf  tankp tankn hp hn vb_sum 0 coupling_hpf
xsum  hp hn d2p d2n sp sn vb_sum ib_sum vdda vdda 0 summer
xcmp  sn sp latp latn qp qn doutp doutn ib_cmp vdda vdda 0 comparator
xdac  qp qn dacp dacn 0 tankp tankn d2p d2n ib_dac vdda vdda 0 dac
cdout_p doutp 0 100f
cdout_n doutn 0 100f

* -----------------------------------------------------------------------------
* Bare comparator through 188 ohm
* -----------------------------------------------------------------------------
vcm  cm  0 {vdd - 0.15}
vcmp cp_src cm dc 0
ecmn cn_src cm cp_src cm -1
rcp  cp_src cp 188
rcn  cn_src cn 188
xcmp2 cp cn latp latn qp2 qn2 doutp2 doutn2 ib_cmp2 vdda vdda 0 comparator
cdout2_p doutp2 0 100f
cdout2_n doutn2 0 100f
