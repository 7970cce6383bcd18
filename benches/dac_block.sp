bpdsm DAC block settling: drawn cell between clock followers and resistive loads
* =============================================================================
* dac_block.sp      DAC1 and DAC2 pulse settling into resistive loads
* =============================================================================
* The clock sources stand for the clock receiver's output followers (levels below
* vdda and swing as the dac bench reads them at tt, 40 ohm), and the data sources for the
* comparator's slave latch (400 ohm, 0.2 V, 81 fF). dp is held high, so each
* clock low half gives a DAC pulse and each high half its return to zero.
.param ck_high = -0.86 ck_low = -1.04 edge = 50p

* -----------------------------------------------------------------------------
* Supplies ramp from zero, enables follow
* -----------------------------------------------------------------------------
vdda vdda 0 pwl(0 0 10n {vdd})
von  on   0 pwl(0 0 15n 0 15.1n {vdd})
vrun run  0 pwl(0 0 30n 0 30.1n {vdd})

* -----------------------------------------------------------------------------
* PTAT line current into the mirror diode
* -----------------------------------------------------------------------------
bib vdda ib i = 200u * (temper + 273.15) / 300.15

* -----------------------------------------------------------------------------
* 500 MHz DAC clock and held data
* -----------------------------------------------------------------------------
* The clock runs at half speed so that each half holds a whole settling window
* after its edge. At 1 GHz the crossing of the next edge falls inside the window.
vck_cm ck_cm 0 pwl(0 0 10n {vdd})
vck_p ck_src_p ck_cm pulse({ck_low} {ck_high} 0 {edge} {edge} {1n - edge} 2n)
vck_n ck_src_n ck_cm pulse({ck_high} {ck_low} 0 {edge} {edge} {1n - edge} 2n)
rck_p ck_src_p clkp 40
rck_n ck_src_n clkn 40

vd_p  d_src_p 0 pwl(0 0 10n {vdd})
vd_n  d_src_n 0 pwl(0 0 10n {vdd - 0.2})
rd_p  d_src_p dp 400
rd_n  d_src_n dn 400
cd_p  dp 0 81f
cd_n  dn 0 81f

* -----------------------------------------------------------------------------
* Cell and loads, currents sensed
* -----------------------------------------------------------------------------
xdac dp dn clkp clkn run o1p o1n o2p o2n ib on vdda 0 dac
rl1p vdda l1p 50
rl1n vdda l1n 50
rl2p vdda l2p 50
rl2n vdda l2n 50
vs1p l1p o1p 0
vs1n l1n o1n 0
vs2p l2p o2p 0
vs2n l2n o2n 0

.control
set num_threads=1
save v(clkp) v(clkn) i(vs1p) i(vs1n) i(vs2p) i(vs2n)
tran 1p 62n 0 2p
let ck = v(clkp) - v(clkn)
let i1 = i(vs1p) - i(vs1n)
let i2 = i(vs2p) - i(vs2n)
set wr_singlescale
wrdata dac_block_wave.txt ck i1 i2
.endc
.end
