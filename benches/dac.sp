bpdsm DAC settling: comparator driving both DACs into the tank and summer
* =============================================================================
* dac.sp      clock edge at the pins to DAC current within 2% of final
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies ramp from zero, enables follow
* -----------------------------------------------------------------------------
* The cold operating point of these blocks does not converge, so the run starts
* with the supplies off.
vdda  vdda  0 pwl(0 0 10n {vdd})
vbsup vbsup 0 pwl(0 0 10n {vdd})
von   on    0 pwl(0 0 15n 0 15.1n {vdd})
vrun  run   0 pwl(0 0 30n 0 30.1n {vdd})

* -----------------------------------------------------------------------------
* Bias: PTAT current into the bias block
* -----------------------------------------------------------------------------
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15
xbias ibias on ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias
rgm   vdda ib_gm 1k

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
* Comparator input: 125 MHz at the summer output level, four ones, four zeros
* -----------------------------------------------------------------------------
vin_cm in_cm 0 pwl(0 0 10n {vdd - 0.15})
vin_p  inp in_cm sin(0  10m 125meg 0.5n 0 0)
vin_n  inn in_cm sin(0 -10m 125meg 0.5n 0 0)
xcmp  inp inn latp latn qp qn doutp doutn ib_cmp on vdda 0 comparator
cdout_p doutp 0 100f
cdout_n doutn 0 100f

* -----------------------------------------------------------------------------
* DACs, outputs sensed, into the tank and the summer termination
* -----------------------------------------------------------------------------
xdac  qp qn dacp dacn run o1p o1n o2p o2n ib_dac on vdda 0 dac
vs1p  tankp o1p 0
vs1n  tankn o1n 0
vs2p  bp    o2p 0
vs2n  bn    o2n 0

lcoil_p vdda   coil_p 10n
rcoil_p coil_p tankp  3.14
lcoil_n vdda   coil_n 10n
rcoil_n coil_n tankn  3.14
xres  tankp tankn ib_res on 0 0 0 vdda vdda vdda 0 vdda 0 resonator
xhpf  tankp tankn ap an vb 0 coupling_hpf
xsum  ap an bp bn sump sumn vb ib_sum on vdda 0 summer
csum_p sump 0 50f
csum_n sumn 0 50f

.control
set num_threads=1
tran 1p 60n 0 5p
let ck = v(ckp) - v(ckn)
let i1 = i(vs1p) - i(vs1n)
let i2 = i(vs2p) - i(vs2n)
set wr_singlescale
wrdata dac_wave.txt ck i1 i2
.endc
.end
