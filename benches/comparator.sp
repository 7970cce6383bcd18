bpdsm comparator decision delay at a 5 mV input, loaded by the DAC
* =============================================================================
* comparator.sp      decision delay of the comparator at a small input
* =============================================================================
* The input changes sign every 4 ns, midway between sampling edges. Each delay
* runs from the latch clock's rising edge (the master holds, the slave opens) to
* the zero crossing of q, which must go the input's way. At 1 mV the comparator
* keeps its last decision (schematic, tt), so the input is 5 mV.
.param vin = 5m
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/clock_rx.spice
.include $ROOT/build/xschem/dac.spice

* -----------------------------------------------------------------------------
* Supplies ramp from zero, enables follow
* -----------------------------------------------------------------------------
vdda  vdda  0 pwl(0 0 10n {vdd})
vbsup vbsup 0 pwl(0 0 10n {vdd})
von   on    0 pwl(0 0 15n 0 15.1n {vdd})
vrun  run   0 pwl(0 0 30n 0 30.1n {vdd})

* -----------------------------------------------------------------------------
* PTAT current into the bias block, unused lines into 1 kohm
* -----------------------------------------------------------------------------
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15
xbias ibias on ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias
rb_gm  ib_gm  0 1k
rb_res ib_res 0 1k
rb_sum ib_sum 0 1k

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
* Input at the summer's output level, behind its 188 ohm, 100 ps edges
* -----------------------------------------------------------------------------
vin_cm in_cm 0     pwl(0 0 10n {vdd - 0.15})
vin_p  src_p in_cm pulse({vin / 2} {-vin / 2} 40.6n 100p 100p 3.9n 8n)
vin_n  src_n in_cm pulse({-vin / 2} {vin / 2} 40.6n 100p 100p 3.9n 8n)
rin_p  src_p cmpp  188
rin_n  src_n cmpn  188
cw_sp  cmpp  0     15f
cw_sn  cmpn  0     15f

* -----------------------------------------------------------------------------
* Comparator into the DAC, whose outputs sink from 200 ohm
* -----------------------------------------------------------------------------
xcmp    cmpp cmpn latp latn qp qn doutp doutn ib_cmp on vdda 0 comparator
cdout_p doutp 0 100f
cdout_n doutn 0 100f
xdac    qp qn dacp dacn run o1p o1n o2p o2n ib_dac on vdda 0 dac
rdac1p  vdda o1p 200
rdac1n  vdda o1n 200
rdac2p  vdda o2p 200
rdac2n  vdda o2n 200

.control
set num_threads=1
save v(latp) v(latn) v(qp) v(qn)
tran 1p 56n 0 2p

* q falls after the flips at 40.6 and 48.6 ns and rises after 44.6 and 52.6 ns
let lat = v(latp) - v(latn)
let q   = v(qp) - v(qn)
meas tran lat1 when lat=0 rise=1 from=40.7n
meas tran lat2 when lat=0 rise=1 from=44.7n
meas tran lat3 when lat=0 rise=1 from=48.7n
meas tran lat4 when lat=0 rise=1 from=52.7n
meas tran q1 when q=0 fall=1 from=40.7n
meas tran q2 when q=0 rise=1 from=44.7n
meas tran q3 when q=0 fall=1 from=48.7n
meas tran q4 when q=0 rise=1 from=52.7n

let delays = vector(4)
let delays[0] = q1 - lat1
let delays[1] = q2 - lat2
let delays[2] = q3 - lat3
let delays[3] = q4 - lat4
let worst = vecmax(delays) * 1e12
echo "delay_ps = $&worst"
.endc
.end
