=====================================================================
bpdsm: 250 MHz continuous-time bandpass delta-sigma modulator, SG13G2
=====================================================================

1 Description
=============

bpdsm is a hard macro for SG13G2 radio receivers. It digitizes an IF of 250 MHz at 1 GS/s with a
second-order continuous-time bandpass loop: one Gm-LC resonator, a two-stage CML comparator and
two return-to-zero current DACs. The noise transfer function has its zeros at fs/4, so the 4 MHz
band around 250 MHz is oversampled 125 times. A power-down state and a sequenced wake-up are
built in.

The tank coil (20 nH, Q = 5) is outside the drawn core. Its series loss puts a zero at -Rs/L in
the tank response, a low-pass term that would otherwise reach both the signal and the DAC1 path.
A coupling high-pass between the tank and the summer with Rcor (Ccor + Cin) = L/Rs = 3.18 ns
cancels it, so the tank and high-pass together behave as the lossless bandpass sL/D(s). DAC2,
scaled, feeds the summer's second pair and compensates the excess loop delay.

::

                 +------------------- DAC1 (RZ, 2 mA peak) <------------------+
                 |                                                            |
   inp/inn --> input_gm --> tank --> coupling high-pass --> summer --> comparator --> dout_p/n
                            |  coil, ctrim[3:0]             ^ pair B            |
                            |  -R pair, gtrim[2:0]          |                   |
                            |                   termination <-- DAC2 <----------+
   clkp/clkn --> clock_rx --> latch clock, DAC clock
   ibias --> bias (PTAT lines, opened in power-down)
   en, clk_seq --> wake_seq --> bias_on, res_on, dac_run, valid

2 Ports
=======

The pins of the macro are listed below. The coil connects from tankp and tankn to vdda.

============================  =========  ===============  ==================================================
Pin                           Direction  Domain           Description
============================  =========  ===============  ==================================================
vdda, vss                     supply     2.25 to 2.75 V   analog supply (also the coil centre tap), ground
vddl                          supply     1.08 to 1.32 V   logic supply
inp, inn                      input      analog           IF input, biased inside at vdda - 0.85 V
clkp, clkn                    input      analog           1 GHz clock, 400 mV peak-to-peak differential
ibias                         input      analog           PTAT bias current, 50 uA at 27 C, sunk
tankp, tankn                  inout      analog           coil ends
dout_p, dout_n                output     analog           bitstream, CML levels below vdda
clk_seq                       input      vddl             125 MHz sequencer clock
en                            input      vddl             enable, asynchronous; held low while vddl rises
ctrim[3:0], gtrim[2:0]        input      vddl             static trims of tank capacitance and pair tail
valid                         output     vddl             output data valid
============================  =========  ===============  ==================================================

3 Operating conditions
======================

The macro is specified over the conditions below. The three corners at which every figure of
this sheet is simulated are tt (27 C, 2.5 V), slow_cold (ss, -40 C, 2.25 V, wcs passives and
HBTs) and fast_hot (ff, 85 C, 2.75 V, bcs passives and HBTs).

============================================  ===========================================
Condition                                     Range
============================================  ===========================================
Analog supply vdda                            2.25 to 2.75 V
Logic supply vddl                             1.08 to 1.32 V
Supply ramp (vdda and vddl from 0 V, en low)  at least 100 ns [#ramp]_
Temperature                                   -40 to 85 C
Clock                                         1 GHz, 0.5 ps rms jitter
IF source                                     50 ohm, at most 20 pF coupling per side
Clock source                                  50 ohm, at most 2 pF coupling per side
Coil                                          20 nH, Q = 5 at 250 MHz, centre tap at vdda
============================================  ===========================================

A faster ramp takes the clock receiver's input pair above 1.5 V collector-emitter, because the
clock pins follow vdda only through their coupling.

.. [#ramp] One run of the loop bench at each corner (``signoff sim signoff/bpdsm.toml loop
   --corner C --samples 0``) on a scratch copy of commit 175743a, changed for that run alone:
   vdda and vddl ramping together from 0 V in 100 ns with en low, the clock and IF sources at 0
   V DC behind 2 pF and 20 pF, enable at 200 ns, the stop at 665 ns, and measures added for the
   window from 0 to 200 ns. Each corner used the codes of its own trim search (ctrim 7, gtrim 5
   at tt; 2, 6 at slow_cold; 13, 3 at fast_hot). Comparator and DAC extracted, the other blocks
   schematic. The worst npn13G2 read 0.86 V (tt), 0.96 V (slow_cold) and 0.80 V (fast_hot)
   collector-emitter from 0 to 200 ns, in the clock receiver's input pair at tt and slow_cold
   and in input_gm's input pair at fast_hot, and 1.19 V, 1.21 V and 1.24 V over the whole run,
   during conversion. Shorter ramps were not run for this sheet.

4 Performance
=============

The figures below come from a clean-clone run of .ci/run at commit 71b0975 of the sign-off
configuration (signoff/bpdsm.toml), except the loop bench at fast_hot, which comes from
``signoff sim signoff/bpdsm.toml loop --corner fast_hot`` at commit c5a256a (the co-simulation
of that run lost the sequencer's res_on, design notes section 10.8). Every bench simulates the
comparator and the DAC as extracted from their layouts (capacitance only) and every other block
as its xschem schematic with estimated wire loads. The model rows run the behavioural loop with
parameters measured by the model bench at the same corner. The bench that made each figure is
named beside it.

The rows of the specification read as follows.

==============================  ==========  ==========  ==========  ================  ============
Row                             tt          slow_cold   fast_hot    Limit             Bench
==============================  ==========  ==========  ==========  ================  ============
sndr (model, dB)                49.62       48.43       49.56       at least 46       model
sndr_mismatch (model, dB)       46.30                               at least 46       model, 5
                                (worst)                                               samples
sndr_stretch (model, dB)        49.62       48.43       49.56       50, stretch       model
stable_rc20 (model)             1           1           1           1                 model
resonator_peak (MHz)            249.29      249.06      249.81      248.75 to 251.25  resonator
resonator_q                     285.6       164.2       160.3       80 to 400         resonator
resonator_quiet                 0.0051      0.0001      0.0001      at most 0.5       resonator
dac_settling (ps)               155.9       184.3       133.3       at most 300       dac
function (dBFS)                 -5.66       -5.64       -5.89       -7.5 to -4.5      loop
wakeup_valid (ns)               139.1       139.1       139.1       at most 200       loop
model_agreement (dB)            0.04        0.06        0.14        at most 1         loop
npn_vce (V)                     1.19        1.21        1.24        at most 1.5       loop
lv_stress (V)                   1.20        1.08        1.32        at most 1.32      loop
active_power (mW)               47.6                                at most 60        loop
powerdown_current (uA)                                  0.17        at most 2         powerdown
bias_loop_stability (deg)       65.0        69.8        58.7        at least 45       stability
sequencer failures              0                                   0                 sequencer
sequencer unknown outputs       0                                   0                 sequencer
setup, hold slack (ns)          5.035,                              at least 0        flow
                                0.147
derate (%)                      5                                   at least 5        flow
route violations                0                                   0                 flow
==============================  ==========  ==========  ==========  ================  ============

The project's own rows follow. The held rows keep the codes found at 27 C and 2.5 V for the
corner's process and read the worst of the four crossings of -40 and 85 C with 2.25 and 2.75 V.

==============================  ==========  ==========  ==========  ================  ============
Row                             tt          slow_cold   fast_hot    Limit             Bench
==============================  ==========  ==========  ==========  ================  ============
sndr_held (model, dB)           48.16       47.35       47.68       at least 46       model
sndr_rc20 (model, dB)           49.02                               at least 46       model
resonator_held_q                306.6       246.2       96.0        80 to 400         resonator_held
resonator_held_peak (%)         -0.361      -0.378      -0.159      within 0.5        resonator_held
resonator_compression (%)       0.516       0.653       0.291       at most 1         resonator
hold_margin (ps)                43.3        46.4        37.7        at least 20       dac
tail_ptat (%)                   1.78        3.62        2.36        at most 5         tails
npn_forward_bc (V)              0.215       0.178       0.236       at most 0.3       tails
input_common_mode (mV)          2.4         -4.1        16.4        within 50         stability
input_common_mode_crossed (mV)              24.5        -18.4       within 50         stability
loop_instances                  359         359         359         at most 600       loop
offset_sigma (mV)               1.67                                at most 1         offset, 10
                                                                                      samples
==============================  ==========  ==========  ==========  ================  ============

The model bench measured the parameters below (model bench, same run). The input noise and the
clock receiver's jitter are estimates from .noise. The residual low-pass term is the measured
high-pass time constant against L/Rs of the coil.

================================  ==========  ==========  ==========
Parameter                         tt          slow_cold   fast_hot
================================  ==========  ==========  ==========
loop delay, DAC1 (ps)             549         558         541
DAC1 peak (mA)                    1.952       1.464       2.376
k, direct path                    -0.168      -0.149      -0.177
residual low-pass term (%)        -2.8        16.5        -19.9
input noise at pins (nV/rtHz)     29.2        23.3        32.4
jitter at the DAC edges (ps)      0.50        0.50        0.50
model full scale (V)              0.429       0.294       0.529
================================  ==========  ==========  ==========

The loop bench's full scale is DAC1's average current for a held data value times Reff at the
pins, 0.429 V peak differential at tt. The residual low-pass term follows the spread of rppd and
cap_cmim, which move Rcor and Ccor together; the model keeps every corner stable with Rcor and
Ccor each moved by 20% on top of it, and at tt the four cases read 49.94, 49.53, 49.91 and
49.02 dB (Rcor x1.2, x0.8, Ccor x1.2, x0.8). The model's SNDR against input level and its
spectrum are shown in section 8.

5 Trims
=======

The trims are static pins, set once per part at 27 C and 2.5 V and then held. ctrim switches a
4-bit cap_cmim bank on the tank (about 0.8% of frequency a step), and gtrim sets the tail of the
negative-resistance pair in 8 steps of about 2% of the tank loss. The search runs on the tank
bench, which holds input_gm, the resonator, the coupling high-pass and the summer as
schematics and puts estimates in place of the DAC's collectors (30 fF per side) and the
comparator's input (50 fF per side). It takes three passes:

1. ctrim: the code whose impedance peak is nearest 250 MHz, at gtrim 3.
2. gtrim: the code whose net conductance (1/Q) is nearest that of Q = 200, at that ctrim.
3. ctrim again at the final gtrim, because the peak moves with the net conductance.

Q = 200 is the high end of the targets that the measured held drift allows, chosen because the
loop's SNDR prefers a high Q. The held crossings move Q both ways. At tt the codes found at
27 C and 2.5 V (ctrim 7, gtrim 5, Q 285.6) read Q 306.6 at 85 C and 2.75 V, and 207.5, 139.4
and 208.3 at -40 C and 2.25 V, -40 C and 2.75 V and 85 C and 2.25 V (resonator_held bench,
clean-clone run of 71b0975). The resonator bench prints the codes, the peak and Q, and the held-trim
bench prints the figures of those codes at the four crossings of -40 and 85 C with 2.25 and
2.75 V. Figure 1 shows the tank impedance over the gtrim codes.

.. figure:: plots/resonator_gtrim.png

   Figure 1. Tank impedance over the gtrim codes at the first ctrim code, tt (schematic,
   resonator bench).

6 Power-down and wake-up
========================

With en low every tail is open, the ctrim bank nodes are pulled to vss and the input and clock
pins rise to vdda. en must be held low until vddl is within its range, because wake_seq has no
power-on reset and its flops are cleared only while en is low. A rising en is synchronized in
two stages on clk_seq. The bias then comes up for 8 cycles (BIAS) with the pair off and the DAC
in reset, the pair and the DAC are released for 6 cycles (SETTLE), and valid is raised. A
falling en turns every output off at once. Figure 2 shows one wake-up from power-up.

.. figure:: plots/wakeup_tt.png

   Figure 2. Power-up and wake-up, tt (loop bench; comparator and DAC extracted).

7 Loop timing
=============

The comparator samples at the rising latch clock, and both DACs deliver their pulse while the
clock is low. The loop delay, from the sampling edge to the start of the DAC1 pulse at half
height, is measured at each corner. Figure 3 shows one pulse of each DAC.

.. figure:: plots/dac_pulse.png

   Figure 3. One DAC pulse against the clock, tt (dac bench; comparator and DAC extracted).

8 Behavioural model
===================

The SNDR rows are judged on a behavioural model of the loop, solved exactly between clock edges.
The model bench takes every parameter from block benches at the same corner, with the
comparator and DAC extracted: the tank peak and Q from the trim search, the high-pass time
constant and gain, the summer pair A gain and pole and the direct path from AC runs, the pair's
compression at 50 mV from a ring-down, Reff at the pins, the DAC pulse edges and peaks from a
transient, the offset from the summer input to the decision from a servo that holds the path at
its flip point, and the input noise and the clock receiver's jitter. Both noise figures are estimates from .noise at the
operating point, because ngspice has no periodic noise analysis. The jitter estimate is the
receiver's input-referred noise in its 3 dB band over the clock slope at the pins, added in power
to the 0.5 ps at the pins.

The SNDR is the worst of 12 tones across 248 to 252 MHz at -6 dBFS. Figures 4 and 5 show the
model's spectrum and its SNDR against input level with the parameters of the tt corner.

.. figure:: plots/model_spectrum.png

   Figure 4. Model output spectrum, tt parameters (model bench).

.. figure:: plots/model_sndr_level.png

   Figure 5. Model SNDR against input level, tt parameters (model bench).

9 Layout
========

The comparator and the DAC, whose delays set the excess loop delay, are drawn in Magic, DRC
and LVS clean, and every bench simulates their extracted netlists (capacitance only). No part
of their N+ Activ lies more than 20 um from a substrate tie (rule LU.b): ``make latchup`` reads
16.9 um at most in the DAC and 14.7 um in the comparator. The
comparator's master input and regeneration pairs are eight single-emitter units a side, each
with its own 100 ohm ballast, placed in three folded rows with dummies, so that every unit stays
a mismatch draw of its own in the extracted netlist. Its dout tracks are shielded with vss.
The DAC's tails are a few wide fingers: DAC1's 2 mA tail is eight 50 um fingers in two halves
about the line diode.

.. figure:: ../layout/comparator.png

   Figure 6. Comparator layout.

.. figure:: ../layout/dac.png

   Figure 7. DAC layout.

10 Unmet rows
=============

One row is not met and stands in signoff/pending with its best figure.

* offset_sigma (own row): 1.67 mV sigma over 10 samples against 1 mV (offset bench). The
  kit's per-instance area rule gives 1.31 mV for this design, about equal shares from summer
  pair A and the comparator's master pairs. The loop holds 46 dB at 2.6 times 1.31 mV in the
  model at the lowest sample Q, and sndr_mismatch is met in its five samples (design notes,
  section 13).

The stretch row (50 dB) is printed and not reached. The attempts are recorded in the design
notes (sections 11.9 to 11.12 and 13).
