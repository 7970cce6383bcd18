bpdsm offset from the summer input to the decision, and the comparator's own
* =============================================================================
* offset.sp      slow input ramps into the summer and a bare comparator
* =============================================================================
* The summer input ramps from -12 mV to +12 mV and back over 64 clocks each way,
* 0.375 mV a decision, and the bare comparator's input twice as far. The mean of the
* two flip points is the offset, their difference the hysteresis. The DACs stay in
* reset, so DAC2 steers equal halves into the summer termination.

* -----------------------------------------------------------------------------
* Supplies, bias and enables
* -----------------------------------------------------------------------------
vdda  vdda  0 pwl(0 0 10n {vdd})
vbsup vbsup 0 pwl(0 0 10n {vdd})
von   on    0 pwl(0 0 15n 0 15.1n {vdd})
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15
xbias ibias on ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias
xbias2 ibias2 on ib_gm2 ib_res2 ib_sum2 ib_cmp2 ib_dac2 ib_clk2 vdda 0 bias
bbias2 vbsup ibias2 i = 50u * (temper + 273.15) / 300.15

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
* Ramps, held at -12 mV until 50 ns
* -----------------------------------------------------------------------------
.param t0 = 50n t1 = 114n t2 = 178n step = 12m
vramp ramp 0 pwl(0 {-step} {t0} {-step} {t1} {step} {t2} {-step})
* summer input around its own bias
esum_p ap vb_sum ramp 0 0.5
esum_n an vb_sum ramp 0 -0.5
* Bare comparator at the summer output level and twice the ramp. Its own offset
* spreads about 5 mV sigma, and +-12 mV missed the flip of some samples.
vcm cm 0 pwl(0 0 10n {vdd - 0.15})
ecmp_p cp cm ramp 0 1
ecmp_n cn cm ramp 0 -1

* -----------------------------------------------------------------------------
* Summer into the comparator, as in the core; DACs in reset
* -----------------------------------------------------------------------------
xsum  ap an d2p d2n sp sn vb_sum ib_sum on vdda 0 summer
xcmp  sn sp latp latn qp qn doutp doutn ib_cmp on vdda 0 comparator
xdac  qp qn dacp dacn 0 o1p o1n d2p d2n ib_dac on vdda 0 dac
rdac1p vdda o1p 200
rdac1n vdda o1n 200
cdout_p doutp 0 100f
cdout_n doutn 0 100f

xcmp2 cp cn latp latn qp2 qn2 doutp2 doutn2 ib_cmp2 on vdda 0 comparator
cdout2_p doutp2 0 100f
cdout2_n doutn2 0 100f

.control
set num_threads=1
save ckp ckn doutp doutn doutp2 doutn2 ramp
tran 5p 180n 0 10p
let clk = v(ckp) - v(ckn)
set wr_singlescale
wrdata offset_wave.txt clk v(doutp) v(doutn) v(doutp2) v(doutn2) v(ramp)
.endc
.end
