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

                 +------------------- DAC1 (RZ, 1 mA peak) <------------------+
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
en                            input      vddl             enable, asynchronous
ctrim[3:0], gtrim[2:0]        input      vddl             static trims of tank capacitance and pair tail
valid                         output     vddl             output data valid
============================  =========  ===============  ==================================================

3 Operating conditions
======================

The macro is specified over the conditions below. The three corners at which every figure of
this sheet is simulated are tt (27 C, 2.5 V), slow_cold (ss, -40 C, 2.25 V, wcs passives and
HBTs) and fast_hot (ff, 85 C, 2.75 V, bcs passives and HBTs).

=======================================  ==========================
Condition                                Range
=======================================  ==========================
Analog supply vdda                       2.25 to 2.75 V
Logic supply vddl                        1.08 to 1.32 V
Temperature                              -40 to 85 C
Clock                                    1 GHz, 0.5 ps rms jitter
IF source                                50 ohm, at most 20 pF coupling per side
Clock source                             50 ohm, at most 2 pF coupling per side
Coil                                     20 nH, Q = 5 at 250 MHz, centre tap at vdda
=======================================  ==========================

4 Performance
=============

RESULTS

5 Trims
=======

The trims are static pins, set once per part at 27 C and 2.5 V and then held. ctrim switches a
4-bit cap_cmim bank on the tank (about 0.8% of frequency a step), and gtrim sets the tail of the
negative-resistance pair in 8 steps of about 2% of the tank loss. The search runs on the tank
with its real neighbours and takes three passes:

1. ctrim: the code whose |Z| peak is nearest 250 MHz, at gtrim 3.
2. gtrim: the code whose net conductance (1/Q) is nearest that of Q = 170, at that ctrim.
3. ctrim again at the final gtrim, because the peak moves with the net conductance.

The Q target sits above the middle of the 80 to 400 window because every held temperature and
supply crossing measured lowers Q and none raises it. The resonator bench prints the codes, the
peak and Q, and the held-trim bench prints the figures of those codes at the four crossings of
-40 and 85 C with 2.25 and 2.75 V. Figure 1 shows the tank impedance over the gtrim codes.

.. figure:: plots/resonator_gtrim.png

   Figure 1. Tank impedance over the gtrim codes at the first ctrim code, tt (schematic,
   resonator bench).

6 Power-down and wake-up
========================

With en low every tail is open, the ctrim bank nodes are pulled to vss and the input and clock
pins rise to vdda. A rising en is synchronized in two stages on clk_seq. The bias then comes up
for 8 cycles (BIAS) with the pair off and the DAC in reset, the pair and the DAC are released
for 6 cycles (SETTLE), and valid is raised. A falling en turns every output off at once.
Figure 2 shows one wake-up from power-up.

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
transient, the offset from the summer input to the decision from slow input ramps, and the input
noise and the clock receiver's jitter. Both noise figures are estimates from .noise at the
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
and LVS clean, and every bench simulates their extracted netlists (capacitance only).

.. figure:: ../layout/comparator.png

   Figure 6. Comparator layout.

.. figure:: ../layout/dac.png

   Figure 7. DAC layout.

10 Unmet rows
=============

UNMET
