bpdsm analog supply current with the logic supply absent
* =============================================================================
* no_vddl.sp      vdda ramps while vddl, trims and enables stay at 0 V
* =============================================================================
.include spice/bpdsm_core.spice
.include benches/parts.inc
* The clock and the input stay quiet: without vddl nothing may turn on, and the clock
* receiver is off, so its edges would only cost time steps.
.param vin_amp = 0 fin = 251e6 t_en = 1 ck_amp = 0 t_ramp = 20n on_start = 0 logic = 0
.param c0 = 1 c1 = 1 c2 = 1 c3 = 1 g0 = 1 g1 = 1 g2 = 1

* sequencer outputs held low, as they are without vddl
vbias_on bias_on 0 0
vres_on  res_on  0 0
vdac_run dac_run 0 0

xcore vdda vss vddl inp inn clkp clkn ibias tankp tankn dout_p dout_n
+ bias_on res_on dac_run ctrim0 ctrim1 ctrim2 ctrim3 gtrim0 gtrim1 gtrim2 bpdsm_core

.control
set num_threads=1
save vdda#branch vdda
tran 5p 500n 0 10p
let idda = -i(vdda)
meas tran idda_early avg idda from=300n to=400n
meas tran idda_late  avg idda from=400n to=500n
let idda_ua = idda_late * 1e6
let idda_settle_ua = abs(idda_late - idda_early) * 1e6
print idda_ua idda_settle_ua
.endc
.end
