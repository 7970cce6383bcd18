bpdsm power-down current: enable low, clocks running, bias applied
* =============================================================================
* powerdown.sp      analog supply current with the macro disabled
* =============================================================================
.include spice/bpdsm_core.spice
.include benches/parts.inc
.include benches/sequencer.inc
.param vin_amp = 0.1 fin = 251e6 t_en = 1 ck_amp = 0.1 t_ramp = 20n on_start = 0 logic = 1
.param c0 = 0 c1 = 0 c2 = 0 c3 = 1 g0 = 0 g1 = 0 g2 = 1

xcore vdda vss vddl inp inn clkp clkn ibias tankp tankn dout_p dout_n
+ bias_on res_on dac_run ctrim0 ctrim1 ctrim2 ctrim3 gtrim0 gtrim1 gtrim2 bpdsm_core

* -----------------------------------------------------------------------------
* Static reading: two 100 ns windows, whole clock periods, must agree
* -----------------------------------------------------------------------------
.control
set num_threads=1
save vdda#branch coil_p coil_n vdda ibias
tran 5p 500n 0 10p
let idda = -i(vdda)
let icoil = (2 * v(vdda) - v(coil_p) - v(coil_n)) / 3.14
meas tran idda_early avg idda from=300n to=400n
meas tran idda_late  avg idda from=400n to=500n
meas tran icoil_avg  avg icoil from=400n to=500n
meas tran vibias     avg v(ibias) from=400n to=500n
let idda_ua = idda_late * 1e6
let idda_settle_ua = abs(idda_late - idda_early) * 1e6
let icoil_ua = icoil_avg * 1e6
let ipin_ua = idda_ua - icoil_ua
print idda_ua idda_settle_ua ipin_ua icoil_ua vibias
.endc
.end
