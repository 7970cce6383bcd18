bpdsm power-down current: enable low, clocks running, bias applied
* =============================================================================
* powerdown.sp      analog supply current with the macro disabled
* =============================================================================
.include spice/bpdsm_core.spice
.include benches/parts.inc
.include benches/sequencer.inc
.param vin_amp = 0.1 fin = 251e6 t_en = 1 ck_amp = 0.1 t_ramp = 20n on_start = 0
.param c0 = 0 c1 = 0 c2 = 0 c3 = 1 g0 = 0 g1 = 0 g2 = 1

xcore vdda vss vddl inp inn clkp clkn ibias tankp tankn dout_p dout_n
+ bias_on res_on dac_run ctrim0 ctrim1 ctrim2 ctrim3 gtrim0 gtrim1 gtrim2 bpdsm_core

.control
set num_threads=1
tran 5p 200n 0 10p
let idda = -i(vdda)
let icoil_p = (v(vdda) - v(coil_p)) / 3.14
let icoil_n = (v(vdda) - v(coil_n)) / 3.14
meas tran idda_avg avg idda from=150n to=200n
meas tran icoil_p_avg avg icoil_p from=150n to=200n
meas tran icoil_n_avg avg icoil_n from=150n to=200n
meas tran vibias avg v(ibias) from=150n to=200n
let idda_ua = idda_avg * 1e6
let icoil_p_ua = icoil_p_avg * 1e6
let icoil_n_ua = icoil_n_avg * 1e6
let ipin_ua = idda_ua - icoil_p_ua - icoil_n_ua
print idda_ua ipin_ua icoil_p_ua icoil_n_ua vibias
.endc
.end
