bpdsm offset from the summer input to the decision, and the comparator's own
* =============================================================================
* offset.sp      summer path and bare comparator held at their flip points
* =============================================================================
* A servo integrates each path's decisions into its input, so the input dithers about
* the flip point, and the mean input over the last clocks is the offset (the middle of
* the hysteresis). The summer input is set by a test current through Rcor and read
* back, the bare comparator's by a source through 188 ohm. The DACs stay in reset.

* -----------------------------------------------------------------------------
* Supplies, bias and the tank side
* -----------------------------------------------------------------------------
vdda  vdda  0 pwl(0 0 5n {vdd})
vbsup vbsup 0 pwl(0 0 5n {vdd})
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
* The clock is held low while the bias settles and runs from 30 ns, so the start
* costs few time steps. It is driven at the pins' bias level.
vck_cm ck_cm 0 pwl(0 0 5n {vdd - 0.5})
vck_p ck_cm ckp_src pulse(0.1 -0.1 30n 50p 50p 450p 1n)
vck_n ck_cm ckn_src pulse(-0.1 0.1 30n 50p 50p 450p 1n)
rck_p ckp_src ckp 50
rck_n ckn_src ckn 50
xclk  ckp ckn latp latn dacp dacn ib_clk vdda vdda 0 clock_rx

* -----------------------------------------------------------------------------
* Servos: 0.5 mV a clock from 32 ns, then falling to 0.25 mV from 56 ns
* -----------------------------------------------------------------------------
* Each level node holds the input in mV per volt. A decision of +1 lowers it.
.param servo_rate = 0.5m
.func schedule() { time < 32n ? 0 : (time < 56n ? 1 : max(exp(-(time - 56n) / 6n), 0.5)) }
cservo_s lvl_s 0 1p
rservo_s lvl_s 0 1e12
bservo_s 0 lvl_s i = servo_rate * schedule() * tanh((v(doutn) - v(doutp)) / 0.02)
cservo_c lvl_c 0 1p
rservo_c lvl_c 0 1e12
bservo_c 0 lvl_c i = servo_rate * schedule() * tanh((v(doutn2) - v(doutp2)) / 0.02)

* -----------------------------------------------------------------------------
* Summer path as in the core, DACs in reset into their next stages
* -----------------------------------------------------------------------------
* 0.256 uA per volt through the two Rcor of about 1.94 kohm is about 1 mV per volt.
gtest hn hp lvl_s 0 0.256u
xhpf  tankp tankn hp hn vb_sum 0 coupling_hpf
xsum  hp hn d2p d2n sp sn vb_sum ib_sum vdda vdda 0 summer
xcmp  sn sp latp latn qp qn doutp doutn ib_cmp vdda vdda 0 comparator
xdac  qp qn dacp dacn 0 tankp tankn d2p d2n ib_dac vdda vdda 0 dac
cdout_p doutp 0 100f
cdout_n doutn 0 100f

* -----------------------------------------------------------------------------
* Bare comparator through 188 ohm, 1 mV differential per volt of lvl_c
* -----------------------------------------------------------------------------
vcm  cm  0 pwl(0 0 5n {vdd - 0.15})
ecp  cp_src cm lvl_c 0 0.5m
ecn  cn_src cm lvl_c 0 -0.5m
rcp  cp_src cp 188
rcn  cn_src cn 188
xcmp2 cp cn latp latn qp2 qn2 doutp2 doutn2 ib_cmp2 vdda vdda 0 comparator
cdout2_p doutp2 0 100f
cdout2_n doutn2 0 100f

.control
set num_threads=1
save v(ckp) v(ckn) v(hp) v(hn) v(doutp) v(doutn) v(cp_src) v(cn_src) v(doutp2) v(doutn2)
tran 5p 117n 0 10p
let clk = v(ckp) - v(ckn)
let in_s = v(hp) - v(hn)
let out_s = v(doutp) - v(doutn)
let in_c = v(cp_src) - v(cn_src)
let out_c = v(doutp2) - v(doutn2)
set wr_singlescale
wrdata offset_wave.txt clk in_s out_s in_c out_c
.endc
.end
