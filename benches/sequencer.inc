* =============================================================================
* sequencer.inc      wake_seq RTL in the loop through d_cosim (Verilator)
* =============================================================================
* The including deck sets t_en. The RTL is compiled by make into build/rtl.

* -----------------------------------------------------------------------------
* Sequencer clock and enable at the logic supply
* -----------------------------------------------------------------------------
vclk_seq clk_seq 0 pulse(0 {vddl} 2n 100p 100p 3.9n 8n)
ven      en      0 pwl(0 0 {t_en} 0 {t_en + 100p} {vddl})

* -----------------------------------------------------------------------------
* Bridges and the RTL
* -----------------------------------------------------------------------------
* XSPICE bridges default to 1 ns delays, so every delay and edge is set here. One
* threshold for both levels: an X between them counts as a second posedge.
aseq_in  [clk_seq en] [d_clk_seq d_en] seq_adc
.model seq_adc adc_bridge(in_low = {0.5 * vddl} in_high = {0.5 * vddl} rise_delay = 1p fall_delay = 1p)
aseq     [d_clk_seq d_en] [d_bias_on d_res_on d_dac_run d_valid] null seq_rtl
.model seq_rtl d_cosim(simulation = "$ROOT/build/rtl/wake_seq_cosim.so")
aseq_out [d_bias_on d_res_on d_dac_run d_valid] [bias_on res_on dac_run valid] seq_dac
.model seq_dac dac_bridge(out_low = 0 out_high = {vddl} out_undef = 0 input_load = 1f
+ t_rise = 100p t_fall = 100p)
