bpdsm DAC block settling: drawn cell behind the clock receiver, into the tank and summer
* =============================================================================
* dac_block.sp      DAC1 and DAC2 pulse settling on their real loads
* =============================================================================
* The clock reaches the cell through the clock receiver, and its line comes from
* the bias block. The data sources stand for the comparator's slave outputs
* (400 ohm, 0.2 V, 81 fF) and turn every two clocks, so each DAC gives pulses of
* both signs, each after a pulse of the same and of the other sign. The 4 ps
* largest step reads within 1.5 ps of 2 ps steps at tt and slow_cold.
.param data_swing = 0.2
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/clock_rx.spice
.include $ROOT/build/xschem/input_gm.spice
.include $ROOT/build/xschem/resonator.spice
.include $ROOT/build/xschem/coupling_hpf.spice
.include $ROOT/build/xschem/summer.spice

* -----------------------------------------------------------------------------
* Supplies ramp from zero, enables follow
* -----------------------------------------------------------------------------
vdda  vdda  0 pwl(0 0 5n {vdd})
vbsup vbsup 0 pwl(0 0 5n {vdd})
von   on    0 pwl(0 0 6n 0 6.1n {vdd})
vrun  run   0 pwl(0 0 20n 0 20.1n {vdd})

* -----------------------------------------------------------------------------
* PTAT current into the bias block, the comparator's line into 1 kohm
* -----------------------------------------------------------------------------
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15
xbias ibias on ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias
rb_cmp ib_cmp 0 1k

* -----------------------------------------------------------------------------
* 500 MHz clock, 400 mVpp differential, 50 ps edges, 50 ohm and 2 pF coupling
* -----------------------------------------------------------------------------
* Half speed, so that each half holds a whole settling window after its edge.
vck_p ck_src_p 0 pulse(-0.1 0.1 0 50p 50p 950p 2n)
vck_n ck_src_n 0 pulse(0.1 -0.1 0 50p 50p 950p 2n)
rck_p ck_src_p ck_ac_p 50
rck_n ck_src_n ck_ac_n 50
cck_p ck_ac_p  ckp 2p
cck_n ck_ac_n  ckn 2p
xclk  ckp ckn latp latn dacp dacn ib_clk on vdda 0 clock_rx

* the comparator's clock input, an estimate
ccl_p latp 0 50f
ccl_n latn 0 50f

* -----------------------------------------------------------------------------
* Data, turning 0.1 ns after a rising clock edge
* -----------------------------------------------------------------------------
* The comparator's slave output crosses about 0.1 ns after the latch clock edge,
* and the DAC sees the feedthrough of that step in its zero half.
vd_cm d_cm    0    pwl(0 0 5n {vdd - data_swing / 2})
vd_p  d_src_p d_cm pulse({data_swing / 2} {-data_swing / 2} 0.1n 50p 50p {4n - 50p} 8n)
vd_n  d_src_n d_cm pulse({-data_swing / 2} {data_swing / 2} 0.1n 50p 50p {4n - 50p} 8n)
rd_p  d_src_p dp   400
rd_n  d_src_n dn   400
cd_p  dp      0    81f
cd_n  dn      0    81f

* -----------------------------------------------------------------------------
* Cell, currents sensed at its outputs
* -----------------------------------------------------------------------------
xdac dp dn dacp dacn run o1p o1n o2p o2n ib_dac on vdda 0 dac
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

vgm_ref gm_ref  0       pwl(0 0 5n {vdd})
rgm_p   gm_ref  gm_ac_p 50
rgm_n   gm_ref  gm_ac_n 50
cgm_p   gm_ac_p gmp     20p
cgm_n   gm_ac_n gmn     20p
xgm     gmp gmn tankp tankn ib_gm on vdda 0 input_gm

* resonator at ctrim 8 and gtrim 3, as the dac bench
vtrim_hi trim_hi 0 pwl(0 0 5n {vdd})
xres tankp tankn ib_res on 0 0 0 trim_hi trim_hi trim_hi 0 vdda 0 resonator
xhpf tankp tankn hp hn vb_sum 0 coupling_hpf

* -----------------------------------------------------------------------------
* DAC2 load: the summer, whose pair B terminations take the pulses
* -----------------------------------------------------------------------------
xsum   hp hn d2p d2n sump sumn vb_sum ib_sum on vdda 0 summer
csum_p sump 0 50f
csum_n sumn 0 50f

* -----------------------------------------------------------------------------
* Estimated wire loads on the cell's pins, as in the core
* -----------------------------------------------------------------------------
cw_tp  tankp 0 60f
cw_tn  tankn 0 60f
cw_kdp dacp  0 20f
cw_kdn dacn  0 20f
cw_d2p d2p   0 15f
cw_d2n d2n   0 15f
cw_klp latp  0 15f
cw_kln latn  0 15f

.control
set num_threads=1
save v(ckp) v(ckn) i(vs1p) i(vs1n) i(vs2p) i(vs2n)
tran 1p 46n 0 4p
let ck = v(ckp) - v(ckn)
let i1 = i(vs1p) - i(vs1n)
let i2 = i(vs2p) - i(vs2n)
set wr_singlescale
wrdata dac_block_wave.txt ck i1 i2
.endc
.end
