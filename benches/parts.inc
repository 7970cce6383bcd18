* =============================================================================
* parts.inc      testbench parts around the modulator core
* =============================================================================
* The including deck sets: vin_amp (differential peak, V), fin (Hz),
* t_en (enable time, s), ck_amp (clock amplitude per side, V), t_ramp (supply
* ramp, s), on_start (1 to start a transient at full supply), logic (0 to hold
* the logic supply and trims at 0 V) and c0..c3, g0..g2 (trim bits, 0 or 1).

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* vdda also feeds the coil centre tap, so its current is the whole analog supply.
* A transient starts with the supplies off and ramps them: the operating point of
* the whole core at full supply does not converge from a cold start.
vdda  vdda  0 pwl(0 {on_start * vdd}  {t_ramp} {vdd})
vddl  vddl  0 pwl(0 {on_start * logic * vddl} {t_ramp} {logic * vddl})
vss   vss   0 0

* -----------------------------------------------------------------------------
* Tank coil: two uncoupled 10 nH halves, Q = 5 at 250 MHz
* -----------------------------------------------------------------------------
lcoil_p tankp  coil_p 10n
rcoil_p coil_p vdda   3.14
lcoil_n tankn  coil_n 10n
rcoil_n coil_n vdda   3.14

* -----------------------------------------------------------------------------
* PTAT bias current from its own supply
* -----------------------------------------------------------------------------
vbsup vbsup 0 pwl(0 {on_start * vdd} {t_ramp} {vdd})
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15

* -----------------------------------------------------------------------------
* IF input: 50 ohm per side, 20 pF AC coupling
* -----------------------------------------------------------------------------
* The sources sit at vdda in DC, so the coupling capacitors start empty at the
* power-down level of the pins. The DC level of an AC-coupled source is free, and
* the wake-up still moves the pins by the whole bias step.
vin_ref in_ref   0      pwl(0 {on_start * vdd} {t_ramp} {vdd})
vin_p   in_src_p in_ref sin(0 {vin_amp / 2}  {fin})
vin_n   in_src_n in_ref sin(0 {-vin_amp / 2} {fin})
rin_p  in_src_p in_ac_p 50
rin_n  in_src_n in_ac_n 50
cin_p  in_ac_p  inp 20p
cin_n  in_ac_n  inn 20p

* -----------------------------------------------------------------------------
* 1 GHz clock, 400 mVpp differential, 50 ps edges, 0.5 ps rms jitter, 2 pF
* coupling (the largest the clock input allows)
* -----------------------------------------------------------------------------
* The jitter is a seeded Gaussian offset on one side, held for each period and
* stepped mid-period: 4 mV over the 8 mV/ps differential slope is 0.5 ps.
vck_p  ck_edge_p in_ref pulse({-ck_amp} {ck_amp} 0 50p 50p 450p 1n)
vjit   ck_src_p ck_edge_p trrandom(2 1n 0.25n 4m 0)
vck_n  ck_src_n in_ref pulse({ck_amp} {-ck_amp} 0 50p 50p 450p 1n)
rck_p  ck_src_p ck_ac_p 50
rck_n  ck_src_n ck_ac_n 50
cck_p  ck_ac_p  clkp 2p
cck_n  ck_ac_n  clkn 2p

* -----------------------------------------------------------------------------
* Static trims at the logic supply
* -----------------------------------------------------------------------------
vct0 ctrim0 0 {c0 * logic * vddl}
vct1 ctrim1 0 {c1 * logic * vddl}
vct2 ctrim2 0 {c2 * logic * vddl}
vct3 ctrim3 0 {c3 * logic * vddl}
vgt0 gtrim0 0 {g0 * logic * vddl}
vgt1 gtrim1 0 {g1 * logic * vddl}
vgt2 gtrim2 0 {g2 * logic * vddl}

* -----------------------------------------------------------------------------
* Output pins: bond pad and package trace
* -----------------------------------------------------------------------------
cout_p dout_p 0 100f
cout_n dout_n 0 100f
