* =============================================================================
* bpdsm_core.spice      analog core of the bandpass modulator
* =============================================================================
* Leaf cells come from the xschem netlists. Wire loads are estimates for the
* first floorplan (tank ring about 150 um, clock and data runs about 80 um).

.subckt bpdsm_core vdda vss vddl inp inn clkp clkn ibias tankp tankn dout_p dout_n
+ bias_on res_on dac_run ctrim0 ctrim1 ctrim2 ctrim3 gtrim0 gtrim1 gtrim2

* -----------------------------------------------------------------------------
* Level shifters, logic supply to vdda
* -----------------------------------------------------------------------------
xls_bias  bias_on on_a     vddl vdda vss level_shift
xls_res   res_on  res_on_a vddl vdda vss level_shift
xls_dac   dac_run run_a    vddl vdda vss level_shift
xls_c0    ctrim0  ct0      vddl vdda vss level_shift
xls_c1    ctrim1  ct1      vddl vdda vss level_shift
xls_c2    ctrim2  ct2      vddl vdda vss level_shift
xls_c3    ctrim3  ct3      vddl vdda vss level_shift
xls_g0    gtrim0  gt0      vddl vdda vss level_shift
xls_g1    gtrim1  gt1      vddl vdda vss level_shift
xls_g2    gtrim2  gt2      vddl vdda vss level_shift

* -----------------------------------------------------------------------------
* Bias distribution
* -----------------------------------------------------------------------------
xbias ibias on_a ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda vss bias

* -----------------------------------------------------------------------------
* Signal path
* -----------------------------------------------------------------------------
* input transconductor into the tank, the inp side pulls tankp down
xgm   inp inn tankp tankn ib_gm on_a vdda vss input_gm
xres  tankp tankn ib_res res_on_a ct0 ct1 ct2 ct3 gt0 gt1 gt2 vdda vss resonator
xhpf  tankp tankn hp hn vb_sum vss coupling_hpf
xsum  hp hn d2p d2n sp sn vb_sum ib_sum on_a vdda vss summer
* The summer pairs invert (collector loads), so sp and sn cross at the comparator:
* a tank above zero then sets qp high, which sinks DAC1 from tankp.
xcmp  sn sp ckl_p ckl_n qp qn dout_p dout_n ib_cmp on_a vdda vss comparator

* -----------------------------------------------------------------------------
* Feedback DACs
* -----------------------------------------------------------------------------
* qp high sinks DAC1 from tankp and DAC2 from d2p: both paths feed back negatively
xdac  qp qn ckd_p ckd_n run_a tankp tankn d2p d2n ib_dac on_a vdda vss dac

* -----------------------------------------------------------------------------
* Clock receiver
* -----------------------------------------------------------------------------
xclk  clkp clkn ckl_p ckl_n ckd_p ckd_n ib_clk on_a vdda vss clock_rx

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_tp  tankp vss 60f
cw_tn  tankn vss 60f
cw_sp  sp    vss 15f
cw_sn  sn    vss 15f
cw_qp  qp    vss 20f
cw_qn  qn    vss 20f
cw_klp ckl_p vss 15f
cw_kln ckl_n vss 15f
cw_kdp ckd_p vss 20f
cw_kdn ckd_n vss 20f
cw_d2p d2p   vss 15f
cw_d2n d2n   vss 15f

.ends bpdsm_core
