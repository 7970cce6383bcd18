* =============================================================================
* bias_static.inc      bias block at full supply, enabled, PTAT current in
* =============================================================================
vdda  vdda  0 {vdd}
vbsup vbsup 0 {vdd}
bbias vbsup ibias i = 50u * (temper + 273.15) / 300.15
xbias ibias vdda ib_gm ib_res ib_sum ib_cmp ib_dac ib_clk vdda 0 bias
