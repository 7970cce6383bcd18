bpdsm DAC settling: comparator driving both DACs into the tank and summer
* =============================================================================
* dac.sp      DAC pulse settling, hold margin and loop delay
* =============================================================================
* 125 MHz at the comparator input gives four ones, then four zeros, and the
* figures are read over the 10 ns from 40 ns. The 4 ps largest step reads within
* half a picosecond of 2 ps steps at tt and fast_hot.
.param cmp_dc = 0 cmp_amp = 20m
.param c0 = 0 c1 = 0 c2 = 0 c3 = 1 g0 = 1 g1 = 1 g2 = 0
.include $ROOT/benches/dac_parts.inc

.control
set num_threads=1
save v(ckp) v(ckn) v(latp) v(latn) v(dacp) v(dacn) v(qp) v(qn)
+ i(vs1p) i(vs1n) i(vs2p) i(vs2n)
tran 1p 50n 0 4p
let ck  = v(ckp) - v(ckn)
let lat = v(latp) - v(latn)
let dck = v(dacp) - v(dacn)
let q   = v(qp) - v(qn)
let i1  = i(vs1p) - i(vs1n)
let i2  = i(vs2p) - i(vs2n)
set wr_singlescale
wrdata dac_wave.txt ck lat dck q i1 i2
.endc
.end
