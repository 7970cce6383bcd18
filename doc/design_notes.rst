======================
bpdsm design notes
======================

1 Design failures
=================

Each failure met while building the first transistor cut is listed with its cause and fix. The
runs named are the block and loop benches of this repository at the typical corner unless a
corner is named.

1.1 Loop model notched at 245 MHz
---------------------------------

The first behavioural loop sized the tank capacitance as 1/(w0^2 L) and gave 40 dB of SNDR with
its noise notch at 245 MHz. The series loss of the Q = 5 coil lowers the peak by
sqrt(1 - 1/Q^2). The model now sizes C as (1 - Rs^2 C0 / L) C0, which is 19.45 pF, and
tests/test_model.py checks the tank poles at 250 MHz.

1.2 Operating point of the whole core does not converge
-------------------------------------------------------

An operating point of the core at full supply fails in ngspice: gmin and source stepping stop,
the npn13G2 self-heating network reports NaN, and the transient operating point takes minutes or
fails. The DAC and the clock receiver are the blocks that break it; the tank-side blocks alone
converge in under a second. Every transient of the core therefore starts with the supplies at
zero and ramps them in 20 ns, and the enables step up only after the ramp (enabled during it,
the solver stopped with "timestep too small" near zero npn current). The tank AC and ring-down
benches use the blocks on the tank with the DAC collectors as a 30 fF estimate per side.

1.3 Clock receiver bias too slow after power-down
-------------------------------------------------

The clock inputs were biased from 10 kohm with a 50 uA sink. With 10 pF coupling capacitors their
common mode needed about 1 us to settle after the supplies came up, so the receiver sat far
below its input range and passed only edge spikes. The DAC bench read settling that never
ended. The bias is now 2 kohm with 250 uA, and the clock input takes at most 2 pF of coupling per
side, which settles in about 12 ns.

1.4 Coupling high-pass sized for the wrong summer load
------------------------------------------------------

Ccor was sized for 75 fF of summer input, but the summer's pair A presents 224 fF per side at
tt. Rcor (Ccor + Cin) came out 9% long, which leaves a residual low-pass term. Ccor is now
1.366 pF, for 3.18 ns with the measured input.

1.5 Ring-down kick five times too large
---------------------------------------

A .ic of 15 mV across the tank also sets 2.4 mA in each coil half (V / 3.14 ohm), and the tank
rang at about 77 mV. The bench now sets 3 mV, which rings at about 16 mV, and fails when the
first 20 ns hold less than 10 mV or more than 20 mV.

1.6 Input bias too slow
-----------------------

With 1 kohm from the bias node to each base and 20 pF of coupling, the input common mode took
about 200 ns to leave vdda after enable. The per-side resistors are 300 ohm, driven by a
follower, which settles to 10 mV in 60 ns (83 ns at slow_cold).

1.7 DAC2 termination level
--------------------------

With the DAC2 collectors at vdda - 0.4 V, a pulse doubled the drop on one side and put pair B at
1.6 V collector-emitter at slow_cold. The terminations are now 600 ohm, vdda - 0.15 V in DC.

1.8 Comparator hysteresis
-------------------------

The slave's kick onto the master lost +-2 mV inputs. Two cross-tied base-collector junctions
cancel it.

1.9 DAC tail gate recovery
--------------------------

The tail gate recovered slowly after each clock edge and spoiled the 2% settling. A 0.6 pF
capacitor holds it.

1.10 Sequencer stepping twice per clock
---------------------------------------

The first loop run raised valid 67 ns after enable instead of about 130 ns. The adc_bridge in
front of the d_cosim sequencer had separate low and high thresholds, so each clock edge passed
through X, and Verilog counts 0 to X and X to 1 as two rising edges. The bridge now has one
threshold at half the logic supply.

1.11 Direct path eight times too strong
---------------------------------------

With 600 ohm terminations, a DAC2 pulse gave 85 mV at the summer output against about 43 mV for
one DAC1 pulse through the tank, a direct-path coefficient near -1.7. The model (0.52 T loop
delay, Q = 200) gives its best SNDR between k = 0 and k = -0.1 and loses 8 dB at k = -0.2. The
terminations are now 36 ohm of rsil, for k of about -0.1.

1.12 Loop closed with the wrong sign
------------------------------------

The first whole-loop run at tt with the 36 ohm terminations read -13.2 dBFS, with the tank
swinging near 100 mV at 243 MHz and the bits in a 0011 pattern. The bits were correlated
with the tank voltage at -0.8: the summer's pairs take their outputs from the collectors, so
they invert, and the core had wired sp to the comparator's positive input. Both the resonator
path and the direct path were positive feedback. The summer outputs now cross at the
comparator input.

1.13 Power-down current read during settling
--------------------------------------------

The power-down deck read 94 uA at fast_hot. Almost all of it is the ctrim bank charging: the
switch nodes are held at vss through 100 kohm, which with the 6 pF of the largest bit is a
600 ns time constant, and the deck starts from a supply ramp and reads at 150 to 200 ns. In a
block run of the resonator alone at fast_hot, the same 87 uA flowed through the bank
capacitors at 200 ns, while every transistor of the block carried under 0.1 uA. The deck's
reading is therefore not yet a static figure.

1.14 Collector-emitter voltage during the supply ramp
-----------------------------------------------------

The first loop run read 2.04 V across the resonator pair at 20 ns, the end of the bench's 20 ns
supply ramp, while the pair's base bias (15 kohm into 2.3 pF) still lagged the supply. The ramp
is a bench device for convergence and no real supply rises that fast, so the stress probes now
start 5 ns before enable, 20 ns after the ramp.

1.15 Whole-loop run too long
----------------------------

The loop bench did not finish in 30 minutes at any corner with reltol 1e-4: about 105,000 time
points at 21 ms each. The whole-circuit transient now runs at reltol 1e-3, which brought the
whole bench at tt to 24 minutes, and its time limit is 60 minutes. Summer pair A drawn as 8
instances of four emitters per side (the same emitter area as 32 single emitters) would cut
the device count further, but with it the operating point of the tank bench failed at tt, so
pair A stays at 32 instances.

2 Open points
=============

The points below are open. Sections 3 to 13 give the runs behind them.

* The held peak drifts -0.14% to +0.16% over temperature with the codes held, several times the
  0.035% that the peak budget leaves for capacitance drift (section 5.5). The held-peak row is
  met at the three corners only because the trimmed peaks landed on the safe side.
* The supply correction of the resonator's bias line does not track temperature, so the largest
  held drift sits at -40 C and 2.75 V (section 5.1). A cascoded line reference in the bias block
  would remove it.
* The offset from the summer input to the decision is 1.67 mV sigma over ten samples against
  1 mV (section 13). The loop tolerates it: sndr_mismatch is met and the model holds 46 dB at
  2.6 times the expected 1.31 mV.
* The comparator keeps its last decision at a 1 mV input (section 7.3).
* The model misses 46 dB at Q = 80 with the peak 0.5% off (44.91 dB), and at 0.65 T of loop
  delay for every direct path in the grid (section 9).
* The 50 dB stretch row is not reached; the worst tone sits near 249.5 MHz at every corner.
* The modulator's configuration took 3.87 CPU hours in its last clean-clone run (section 12),
  so the whole check, with the comparator and DAC configurations, sits near the 4 hours it
  aims at. The loop bench's whole-circuit transient and the power-down decks are the largest
  runs left.

3 Input bias regulator
======================

The inputs of input_gm are biased at vdda - 0.85 V by a shunt regulator. Its reference vref is
a PTAT drop plus 0.84 of a Vbe, both set by ratios of rppd resistors. Q6 (one emitter) and Q7
(eight emitters) form a Widlar cell fed with 60 uA from the PTAT line by M9. Q6 carries about
four times the current of Q7, so R12 takes VT ln 32, and Q7 sinks about 12 uA through R7, which
drops 0.22 V. The follower Q5, biased with 40 uA by M8, places its Vbe across R8 and R9. Their
current also flows in R7, so vref lies 0.84 of that Vbe below the PTAT drop and the two slopes
cancel. R12 enters alone only through the logarithm of the Widlar's current ratio, which
reduces the rppd spread about 4.5 times, and Q5's base current in R7 is the only other absolute
term. R13 holds wb near n1, and Q5's collector returns to wb. C4 (0.3 pF) ties vref to vdda. In
power-down M10 holds the Widlar's emitters at vdda.
An nmos error amplifier (M13 to M21) compares vb with vref and drives the sink M12 against the
pull-up R3. R10 and C2 set the dominant pole with a lead zero near 90 MHz. R11 and C3 give vb a
damped pole and zero of its own, so that the loop does not depend on the size of the input
couplers. In power-down M22 holds M12 off and R3 takes vb to vdda. A 3 us transient of input_gm
and the bias block, both disabled, read 0.9 nA from vdda with vb at vdda (fast_hot, schematic).

The design value of vdda - 0.85 V leaves the pair's tail 0.53 V at slow_cold. With the tank at
vdda the pair's collectors sit one cascode Vbe (0.77 to 0.88 V) below vdda, so Q1 and Q2 are at
most 0.08 V forward across the base-collector junction with a 50 mV swing.

The figures below come from ``signoff sim signoff/bpdsm.toml stability --corner C`` on the
schematic. The loop is broken at the gate of M14 by double injection (Middlebrook), with the
50 ohm sources, the coil on the outputs and 20, 5 and 0.5 pF of coupling per side.

============================================  =======  =========  ========
Figure                                        tt       slow_cold  fast_hot
============================================  =======  =========  ========
Phase margin with 20 pF couplers (deg)        73.7     77.6       68.5
Unity-gain crossing with 20 pF (MHz)          38.13    36.56      38.54
Phase margin with 5 pF couplers (deg)         65.0     69.8       58.7
Phase margin with 0.5 pF couplers (deg)       77.9     75.3       77.6
Gain margin, smallest (dB)                    12.9     12.1       13.8
Low-frequency loop gain (dB)                  49.3     49.9       47.8
Input common mode less design (mV)            2.4      -4.1       16.4
Pair tail less PTAT design value (%)          0.05     -3.61      2.52
Q1 base-collector with 50 mV swing (V)        0.027    0.078      -0.013
Reff at 251 MHz (ohm)                         445.0    410.1      449.8
Wake-up from power-down to 10 mV (ns)         48.4     60.7       40.5
Start-up after the 20 ns supply ramp (ns)     36.2     48.4       27.8
Crossed passives: common mode (mV)                     24.5       -18.4
Crossed passives: phase margin (deg)                   57.9       70.5
Crossed passives: loop gain (dB)                       49.1       48.5
============================================  =======  =========  ========

The crossed columns keep the corner's MOS, supply and temperature and take the resistors,
capacitors and HBTs of the opposite extreme (bcs at slow_cold, wcs at fast_hot). The bench
writes those model lines itself, and the own rows input_common_mode_crossed and
bias_loop_stability_crossed judge them. The smallest gain margin is about 1.7 dB below that of
the first reference (14.6, 13.9 and 15.3 dB) and is not a row.

Reff of the first cut, from the same AC deck as the bench, was 443.5, 409.6 and 447.9 ohm, so it
moved by 0.1% to 0.4%. The resonator bench at tt (``signoff sim signoff/bpdsm.toml resonator
--corner tt``, schematic) still picks ctrim 7 and gtrim 3 and reads 249.32 MHz, Q 202 and a ring
ratio of 0.0004, as with the first cut. At slow_cold it picks ctrim 2 and gtrim 5 (249.068 MHz,
Q 169.1, ring ratio 0.0001) and at fast_hot ctrim 13 and gtrim 2 (249.768 MHz, Q 328.9, ring
ratio 0.0072).

The loop bench at tt (``signoff sim signoff/bpdsm.toml loop --corner tt``, schematic) read
-7.18 dBFS, valid at 131.1 ns, 46.56 mW, 34.8 mV of tank swing and a model gap of 1.47 dB, against
-7.02 dBFS, 131 ns, 46.3 mW, 35 mV and 1.31 dB for the first cut. The pins take 0.8515 of the
source at 251 MHz with either input_gm in an AC deck of the cell, so the 0.16 dB lower tone does
not come from the input network. Its cause was not looked for. The loop bench was not run at
slow_cold and fast_hot.

The other cells were read for local loops. The bias block mirrors the ibias pin, clock_rx and
the summer take their bias from resistors, the resonator's cross-coupled pair is positive
feedback by design (covered by the resonator rows), and the comparator and level shifter are
latches. None is self-biased or regulates a node, so the bench breaks only the input bias loop.

3.1 First-cut follower idle at slow_cold
----------------------------------------

The stability bench run on the first-cut schematic, with the loop broken at the gate of M12,
gave 153.1 deg but only 1.9 dB of loop gain at tt, 141.4 deg and 5.9 dB at fast_hot, and no
unity-gain crossing at slow_cold (-32.4 dB), where the bench printed no phase margin. The input
common mode was 36.3 mV, 204.0 mV and -100.5 mV off vdda - 0.85 V. The reference was R2 times the
PTAT current, which follows the rppd spread and the temperature, and at slow_cold the drop
across R6 stayed under the threshold of M12. The follower was replaced by the reference and
error amplifier above.

3.2 Pair tail 5.2% low at slow_cold
-----------------------------------

With vb held at vdda - 0.85 V, an operating-point run of input_gm and the bias block gave the
tail 5.2% under its PTAT value at slow_cold (schematic) with the first-cut l = 1u mirror. The
tail drain follows vdda (0.53 V at slow_cold, 1.16 V at fast_hot) while the M3 diode sits near
0.9 V. The tail mirror (M1, M2, M3, M8, M13) now uses l = 1.5u at the same W/L, which gives
-3.6% and +2.5%. A cascode on the M3 diode gated from vb was tried first. Its operating point at
tt converged with vb at 0.37 V and every current at zero, so it was dropped.

3.3 Phase margin 38 deg against the couplers
--------------------------------------------

The first error amplifier (l = 1u mirrors, 1.35 pF on its output) crossed unity at 18 to 20 MHz
with 37.9 to 39.4 deg in loop-gain runs of the schematic at the three corners. vb has a pole
near 2 MHz (R3 into 40 pF of couplers) and a zero at 23 MHz (the 350 ohm of source and R4 in
series with 20 pF), so a crossing between them meets two poles. The mirrors now have l = 0.5u,
C2 is 0.34 pF and R10 adds a lead zero, which moves the crossing above the coupler zero.

3.4 Small couplers leave little margin
--------------------------------------

Without R11 and C3 the loop depended on the coupler. Loop-gain runs of the schematic gave 71.8
to 78.5 deg with 20 pF, 40.1 to 48.2 deg with 2 pF and 26.0 to 27.2 deg with 0.5 pF, because vb
then has no pole of its own below the mirror poles. R11 (600 ohm) and C3 (9.6 pF) now stand in
for the couplers, and the bench breaks the loop with 20, 5 and 0.5 pF and judges the worst.

3.5 Tank bench operating point lost with R10 at 6.6 kohm
--------------------------------------------------------

With R10 at 6.6 kohm the resonator bench at tt stopped in its gtrim sweep: the operating point
at ctrim 7 and gtrim 1 failed after gmin stepping, source stepping and the transient operating
point (schematic). R10 carries no DC current, but 24 operating points of the tank bench, repeated
with six sizes of C3, failed 6 times in 144 with 6.6 kohm and never with 5.3 or 4 kohm, nor with
R11 at 800 ohm. R10 is now 5.3 kohm, and the same 24 operating points passed at slow_cold and
fast_hot. The failure looks numerical, so the tank bench's convergence should be watched when
input_gm changes again.

3.6 Input common mode against the resistor corner
-------------------------------------------------

The first reference took its PTAT part as R7 (2.7 kohm) times a 100 uA PTAT copy. With ff MOS
against wcs resistors, capacitors and HBTs at 85 C and 2.75 V, the stability bench read
-74.1 mV from design. With ss MOS against bcs ones at -40 C and 2.25 V it read +48.7 mV
(schematic). With the Widlar cell, the same crossings read -18.4 and +24.5 mV. Operating-point
runs of input_gm and the bias block at fast_hot moved the resistors alone to wcs (-17.7 mV) and
the HBTs alone (-16.2 mV), so about half the remainder is the Widlar logarithm and Q5's base
current, and half is Q5's Vbe through the HBT saturation current. The first sizing (R7
22.5 kohm, R8 10.4 kohm, R9 34.6 kohm) read 24.7 mV at tt and fell from 44.9 mV at -40 C to
8.7 mV at 85 C. R7, R8 and R9 were resized for 0.22 V of PTAT drop and 0.84 of a Vbe, which gave
5.5, 2.4 and 3.0 mV at -40, 27 and 85 C (tt).

3.7 Phase margin lost at vref
-----------------------------

vref now sits behind about 13 kohm. Without a capacitor there, the worst phase margins were
58.6, 63.3 and 52.8 deg at tt, slow_cold and fast_hot. 1 pF to vdda gave 66.4, 70.9 and
60.4 deg but lengthened the wake-up to 114.5, 141.2 and 94.0 ns, because vref settles through
the same 13 kohm. C4 is 0.3 pF (14 x 14 um).

3.8 Follower at 1.34 V
----------------------

With its collector on vdda, Q5 read 1.3374 V collector-emitter in the loop bench at tt (the
worst npn13G2), and the operating points gave up to about 1.45 V when cold. Its collector now
returns to wb, and R13 (8.8 kohm) holds wb near n1. Q5 reads 0.44 to 1.02 V, and Q5 and Q7 stay
within -0.26 to +0.26 V of zero base-collector bias over the corners and crossings. The loop
bench at tt then read 1.1874 V, in clock_rx.

3.9 Floating Widlar emitters in power-down
------------------------------------------

In a 5-sample mismatch run of the stability bench at tt, sample 1 stopped in the wake-up deck's
transient operating point ("timestep too small" at Q3), because node we had no DC path with M9
off. M10 now holds we at vdda. A 3 us transient of input_gm and the bias block, both disabled,
at fast_hot read 1.61 nA, against 1.60 nA for the first reference.

4 Tails, latch swing and DAC timing
===================================

Every tail of the comparator and the DAC is now a mirror of 50 uA units of sg13_hv_nmos,
10 um wide and 2 um long, taken from the block's 200 uA line diode of four such units. The
latches swing 0.2 V (200 ohm at 1 mA, 400 ohm at 0.5 mA), the output followers run at 0.5 mA,
and the DAC clock reaches both DACs through 600 ohm and 21 fF. The figures below are from the
schematics, with estimated wire loads.

4.1 Short tails off their PTAT value
------------------------------------

The 0.5 um tails of the first cut sit at about 0.45 V drain in the latch stacks at slow_cold and
up to 1.9 V in the output followers at fast_hot, against a diode at its own gate voltage. The
tails bench at slow_cold read -10.6% on the master tail and -5.8% on DAC1 (1 um long), and at
tt +13.6% on the output followers. The first-cut run at fast_hot stopped with "timestep too
small" in clock_rx and gave no figure. Measured on a lone mirror, a 2 um length holds the ratio
within 3.5% over the drain voltages each corner gives (0.4 V and up at slow_cold, 0.75 V to 1.9 V
at tt and fast_hot).

4.2 Long tails slowed the wake-up
---------------------------------

The first long-channel try used 20 um by 2 um units, about 6.5 pF of gate on the comparator
line. At slow_cold the line, 155 uA, charged it so slowly that the dac bench read its first
measured DAC1 pulse (40.5 ns, 25 ns after enable) at 0.49 mA against 0.78 mA, and the mirror
gate was still about 4% short in current 43 ns after enable. Units of 10 um by 2 um halve the gate,
and the comparator tails now reach 1% of their final current 35.4 ns after enable at slow_cold
(tails bench, wake_comparator_ns).

4.3 Reset level sink throttled by its switch
--------------------------------------------

MR1, which lowers vrst while the DAC runs, had its run switch in its source. The switch dropped
31 mV and cut MR1 by 25% (tails bench, tt, the vrst sink at -20.9%). The switch now sits at the
drain, and the sink reads -0.35% at tt.

4.4 Latch base-collector forward bias
-------------------------------------

With 0.3 V latch swings the slave hold pair read 0.342 V forward across its base-collector
junction at tt (tails bench, first cut), and the overshoot on the latch nodes adds about 40 mV
to I·R. The swings are now 0.2 V, and the worst comparator junction is the master latch pair at
0.253 V at fast_hot.

4.5 DAC2 hold margin
--------------------

DAC2's pulse ended 12 ps after the latch clock edge at tt and 11 ps at fast_hot (dac bench, half
height of the pulse), because clock_rx lets the latch clock lead the DAC clock by only 13.6 ps. A series
1.2 kohm into the DAC clock bases moved the pulse start by 19 ps but its end by only 7 ps, since
the base load is nonlinear, and the settling grew from about 100 to 176 ps at tt. A 600 ohm and 21 fF
low-pass delays both edges alike by about 20 ps. The hold margin is now 28.2 to 35.6 ps, and the
loop delay moved from 0.52 T to 0.535 to 0.549 T. The settling, 115.6 to 167.2 ps, now exceeds
the 150 ps target of the timing budget at slow_cold but stays well inside the 300 ps row.

4.6 Data change inside the delayed pulse
----------------------------------------

With the DAC clock delayed and the slave faster (0.2 V swing), the comparator output crossed
zero only 12 ps after the DAC pulse end at tt (dac bench, data_margin_ps), when about 25% of the
pulse current still flowed, which would spread each pulse into the next bit. 81 fF on each
comparator output and 1.5 kohm into the slave clock bases move the crossing to 17 to 24 ps after
the pulse end. A capacitor on the slave clock instead would also close the slave later, after
the master has opened, so the delay is taken on the output.

4.7 Settling measure passed a DAC that does not switch
------------------------------------------------------

The settling measure returned 0 ps for a current that never left its band. It now fails there,
and the dac bench checks each pulse against its PTAT design height (1 mA and 0.5 mA at 27 C,
within 10%) and each return-to-zero half against zero (within 2% of that height). Unit tests
cover a flat current, a non-return-to-zero DAC, a swapped clock and a known settling time.

4.8 Results
-----------

The tails bench (benches/tails.py) reads each tail against its line current times its mirror
ratio over 15 clocks, 85 ns after enable, with the comparator and DACs clocked and the resonator
at gtrim 3. The worst tail, the worst forward base-collector voltage and the time from enable to
1% of the final tail current of each block are listed below. Every figure of this section is from
the schematics, run with signoff sim on the benches tails and dac at the corner named.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - fast_hot
   * - comparator tail error
     - 1.24%
     - 2.96%
     - 1.67%
   * - comparator base-collector
     - 0.229 V
     - 0.193 V
     - 0.253 V
   * - dac tail error
     - 0.96%
     - 3.29%
     - 0.30%
   * - dac base-collector
     - 0.050 V
     - 0.044 V
     - 0.171 V
   * - comparator wake-up
     - 31.4 ns
     - 35.4 ns
     - 29.8 ns
   * - dac wake-up
     - 23.7 ns
     - 26.6 ns
     - 22.2 ns
   * - clock_rx tail error
     - 16.6%
     - 11.8%
     - 20.0%
   * - clock_rx base-collector
     - 0.506 V
     - 0.409 V
     - 0.569 V

The dac bench gives the DAC timing below. The loop delay is the half-height start of the DAC1
pulse after the latch clock edge that samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - settle_ps
     - 138.0
     - 167.2
     - 115.6
   * - hold_margin_ps
     - 32.7
     - 35.6
     - 28.2
   * - loop_delay_ps
     - 541.8
     - 549.2
     - 535.3
   * - data_margin_ps
     - 19.9
     - 24.2
     - 17.1

clock_rx still runs its 0.5 um tails 12% to 20% high and forward-biases stage 3 by up to
0.57 V, so the rows tail_ptat and npn_forward_bc fail at clock_rx until that block is mended.

5 Resonator trims held over temperature and supply
===================================================

The trims are set once per part at 27 C and 2.5 V and then held. This section records the
design of the pair's tail for that use, the failures met on the way and the held figures. Every
figure is from the schematic. The tank bench runs named below are AC sweeps and ring-downs of
benches/tank.inc, at tt unless a corner is named, with ctrim 7 and the gtrim code stated. Net
conductance is given in percent of the 6.46 mS tank loss of the first cut (positive is stable).

5.1 Tail and bias line drifted with supply and temperature
-----------------------------------------------------------

With codes held, the first cut oscillated at -40 C and 2.75 V. In the tank bench at gtrim 3 its
net conductance was +4.56%, +2.37% and +0.50% at 2.25, 2.5 and 2.75 V (27 C), and +0.49% and
+4.20% at -40 C and 85 C (2.5 V). Two causes added up over the supply range. The tail drain
followed vdda against the 1.03 V reference diode, which raised the mirror ratio by 2.6% (tail
3.585 mA to 3.756 mA). The bias line itself rose 2.2% (198.3 uA to 202.7 uA).

The tail and the reference diode now sit under matched cascodes (MC, MCR) on one gate line,
vcas. The gate line is biased on its own, from vdda through RC (112 kohm) into the long diode
MCG, so that it needs no second stacked diode. The rise of the bias line is taken out in the
cell. MYC copies 1.5 times the RC current, which grows with vdda, and sinks it from the
reference. The constant part of that current is not PTAT, so it also tilts the tail above PTAT
(-1.5% at -40 C, +0.75% at 85 C at tt), which cancels most of the temperature slope of the loss.

Three other fixes were tried in the tank bench and dropped.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Trial
     - Result (tank bench, tt, schematic)
     - Reason dropped
   * - PMOS cascode of the bias line at the cell input, gate held a fixed drop below vdda
     - The line still rose 1.1% from 2.25 to 2.5 V with its drain held within 43 mV, and the
       cell had a second, zero-current state at 2.75 V
     - The slope of the line comes from the line reference in the bias block, not from its
       output device
   * - 57 kohm and 104 kohm from the reference node to vss for the temperature slope
     - Tail 4.2% and 3.1% below PTAT at -40 C, net conductance 1.4% of the loss above its 27 C
       value with 104 kohm
     - Over-corrected at cold, and the supply correction already supplies the tilt
   * - Reference cascode gate taken a resistor drop below vdda, so that the reference
       drain-source voltage rises with vdda
     - A second operating point with 8.0 mA of tail at 2.5 V
     - Positive feedback through the gate bias

The first version of the cascoded mirror used units of 2u/1u. At 85 C their overdrive reached
0.5 V while the mirror drains sat at 0.41 V (2.25 V), so the mirror left saturation and the tail
fell 1.1% against 2.5 V. The units are now 4u/1u and MCG is 32u long, which raises vcas by about
0.1 V. The tail then moves -0.75% and +0.35% at 85 C, -0.32% and +0.08% at 27 C and +0.08% and
-0.30% at -40 C, for 2.25 and 2.75 V against 2.5 V (operating point of the tank bench, tt).

The bias block's line reference (its mirror input device, whose drain follows vdda) is the
source of the 2.2% supply slope. Cascoding it there would let MYC go, and with it most of the
supply drift that remains at -40 C (section 3.4).

5.2 Operating point at -40 C failed
-----------------------------------

An operating point of the tank bench at -40 C, or at 27 C after a trim code is altered, stops in
gmin and source stepping with the npn13G2 self-heating node at NaN. The tank benches now find a
start point with a DC sweep of temperature from 27 C (with KLU) and hand every node voltage to
the real run as .nodeset lines. Those runs use the sparse solver, because KLU with .nodeset
stops with "out of memory", and itl1=1000, so that the first Newton iterations converge before
gmin stepping starts. The resonator bench uses the same start point at its own corner, after
the tt run once failed on a gtrim code. Which solver setting converges still changes with the
codes, temperature and supply, so every tank run tries KLU and the sparse solver, each with and
without itl1=1000, in turn and fails only when all four fail.

5.3 Trim search and power-down
------------------------------

The gtrim search aims at Q = 170 in net conductance (1/Q). The middle of the 80 to 400 window
in conductance is Q = 133, but every held crossing measured lowers Q, by up to 2% of the loss,
and none raises it by more than 0.12%, so the target is moved up by half that range. ctrim is
picked at gtrim 3, gtrim is picked, and ctrim is picked again from peaks refined at the final
gtrim. Taking the loss as that of a Q = 5 tank, the gtrim step is 1.6% (slow_cold), 1.8% (tt)
and 2.0% (fast_hot) of the loss. The codes chosen at 27 C and 2.5 V are 4 (tt), 5 (ss) and 3
(ff), which leaves codes 0 to 2, 6 and 7 spare.

In power-down MBP and MBN pull the pair's bases to vdda (about 4 ns at ss and -40 C), so the
base network no longer lags a supply ramp. MR0 to MR7 hold every ctrim bank node at vss (about
2.5 ns for the MSB node at ss and -40 C), so no node carries charge into the first conversion.
MSW opens the vcas branch, so the cell draws no current from vdda in power-down. The
powerdown bench at fast_hot now reads 0.46 uA from vdda (schematic), where the bank still
charging through 100 kohm had given 93.7 uA.

5.4 Held figures
----------------

The codes found at 27 C and 2.5 V, held at the four crossings, give the figures below
(resonator_held bench, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Process (corner run)
     - Codes (ctrim, gtrim)
     - 27 C, 2.5 V
     - -40 C, 2.25 V
     - -40 C, 2.75 V
     - 85 C, 2.25 V
     - 85 C, 2.75 V
   * - tt (tt)
     - 7, 4
     - Q 148.1, 249.340 MHz
     - Q 126.2, 249.150 MHz
     - Q 97.5, 249.188 MHz
     - Q 124.4, 249.568 MHz
     - Q 151.8, 249.550 MHz
   * - ss (slow_cold)
     - 2, 5
     - Q 134.2, 249.438 MHz
     - Q 110.8, 249.102 MHz
     - Q 94.0, 249.126 MHz
     - Q 103.5, 249.828 MHz
     - Q 138.8, 249.810 MHz
   * - ff (fast_hot)
     - 13, 3
     - Q 166.1, 249.692 MHz
     - Q 144.2, 249.595 MHz
     - Q 100.2, 249.645 MHz
     - Q 146.2, 249.820 MHz
     - Q 172.8, 249.800 MHz

Every held ring ratio is 0.0001 or less. The worst figures per process are held Q 97.5, 94.0
and 100.2 (all at -40 C and 2.75 V) against 80 to 400, and held peak error -0.340%, -0.359%
and -0.162% (all at -40 C and 2.25 V) against 0.5%. They were made by
``signoff sim signoff/bpdsm.toml resonator_held --corner CORNER``. With the first target,
Q = 133, the tt and slow_cold runs chose the same codes and gave the same figures.

The largest held drift is at -40 C and 2.75 V (up to 2.0% of the loss). The supply correction
has a slope of 1/RC, which is nearly constant over temperature, while the bias line's slope
follows its PTAT current, so the correction is too strong at -40 C and too weak at 85 C.

5.5 Held peak budget
--------------------

The held peak must stay within 0.5% of 250 MHz. Half a ctrim step takes most of it, so little
is left for drift. The budget below uses the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Term
     - Budget
     - Measured (resonator and resonator_held benches, schematic)
   * - Half a ctrim step
     - 0.42%
     - 0.40% at ff (code 13), 0.44% at tt (code 7), 0.50% at ss (code 2)
   * - cap_cmim temperature coefficient
     - 0.012%
     - 0.012% from 27 C to -40 C (TC1 of 3.6 ppm/K in the kit model)
   * - Search grid
     - 0.005%
     - 50 kHz and 10 kHz sweep steps, each refined by a parabola through the top three points
   * - Q term
     - 0.03%
     - about 0.022% per 1% of the loss, and the held conductance moves by up to 2.0%, so up
       to 0.044%
   * - Other capacitance drift
     - 0.035%
     - held peak from -40 C to 85 C against 27 C: -0.076% to +0.091% at tt, -0.135% to
       +0.156% at ss, -0.039% to +0.051% at ff
   * - Trimmed peak at 27 C and 2.5 V
     - (quantization)
     - -0.264% at tt, -0.225% at ss, -0.123% at ff

The measured temperature drift of the peak is 1.1 to 4.5 times the 0.035% left for it. It is
not in the bank's floating nodes. With gtrim 4 at tt and 2.5 V, the tank bench gave -0.060% and
+0.073% (-40 C and 85 C against 27 C) with every bit off, and -0.078% and +0.094% with every
bit on. Its source has not been found. Runs of the tank bench without the input transconductor,
or with the summer replaced by its input capacitance, did not reach an operating point. The row
is met at all three corners because the trimmed peaks landed 0.12% to 0.26% below 250 MHz,
where the cold drift (down to -0.135%) does not reach the limit. A part whose trimmed peak
lands near -0.45% would miss by up to 0.1% at -40 C.

5.6 Swing at 50 mV
------------------

The pair's in-phase conductance at 50 mV of differential tank swing is taken from a ring-down
kicked to about 65 mV, fitted over two-cycle windows against its small-signal value at the end
of the run. The figures are listed below (resonator bench, schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 10 12 12 14

   * - Corner
     - Codes (ctrim, gtrim)
     - Peak (MHz)
     - Q (AC)
     - Q (ring, small)
     - Q (ring, 50 mV)
     - Compression
   * - tt
     - 7, 4
     - 249.340
     - 148.1
     - 140.2
     - 124.7
     - 0.394%
   * - slow_cold
     - 2, 6
     - 249.049
     - 174.7
     - 162.9
     - 131.3
     - 0.654%
   * - fast_hot
     - 13, 3
     - 249.800
     - 172.8
     - 162.4
     - 147.0
     - 0.297%
   * - slow_cold at 2.75 V
     - 2, 6
     - 249.073
     - 136.1
     - 129.1
     - 108.3
     - 0.604%
   * - fast_hot at 2.25 V
     - 13, 3
     - 249.820
     - 146.2
     - 138.9
     - 127.3
     - 0.279%
   * - ss MOS, bcs resistors, capacitors and HBTs, -40 C, 2.25 V
     - 13, 3
     - 249.600
     - 130.6
     - 123.9
     - 100.4
     - 0.750%
   * - ff MOS, wcs resistors, capacitors and HBTs, 85 C, 2.75 V
     - 2, 5
     - 249.885
     - 175.2
     - 171.8
     - 154.5
     - 0.316%

Every run in the table meets resonator_peak, resonator_q and resonator_quiet (ring ratio
0.0002 or less). The first three rows come from
``signoff sim signoff/bpdsm.toml resonator --corner CORNER``, the next two from the same command
with ``--at vdd=2.75`` and ``--at vdd=2.25``. The last two ran benches/resonator.py by hand with
a corner header that takes the resistor, capacitor and HBT libraries from the other extreme,
because the locked corners hold no such case. The ring-down Q (pi f over the envelope decay
rate) is 2% to 7% below the -3 dB Q of the AC sweep. The two are defined differently, so the
compression compares ring windows only.

6 DAC layout
============

The DAC is drawn by one Magic Tcl script (layout/dac.tcl), which writes build/gds/dac.gds
(``make build/gds/dac.gds``). The fourteen npn13G2 are the kit's fixed cells from sg13g2_pr.gds.
The MOS, rppd and cap_cmim devices are the kit's KLayout PCells, each generated on its own and
read into Magic as a fixed cell, so every device keeps the kit's layers. The wiring is plain
Magic paint. The cell measures 84.2 um by 81.9 um (6894 um2).

The switches sit in two rows of npn13G2 on a 7.2 um pitch. In the upper row each DAC has its
split pair outside and its data pair inside, so each half of a pair has mirrored neighbours and
the same wiring. The clock pair of each DAC lies side by side beneath its data pair, with the
reset transistor beside it. The bias lines between and below the rows are ordered dp, vdda, dn
and ckdp, vrst, ckdn, so each differential pair flanks its static line and couples to it alike.
The tail array below holds the 36 mirror units of MT1, MT2, MD and MR1 (10u/2u each) in a
6 by 6 grid that is symmetric about its centre point, which puts every device's centroid at the
array centre. RR, MR0, MRUN, the power-down inverter and MOFF stand in a column to the right,
and the clock delay parts (RDP, CDP and their copies RDN, CDN) beside the clock lines.

Every port is labelled on metal in the top cell, as the following table lists.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - o1p, o1n, o2p, o2n
     - Metal2
     - output buses above the upper row
   * - dp, dn, vdda
     - Metal2
     - lines below the upper row
   * - clkp, clkn
     - Metal1
     - upper ends of RDP and RDN
   * - ib
     - Metal3
     - spine left of the tail array
   * - run
     - Metal1
     - gate of MRUN
   * - on
     - Metal3
     - gates of the power-down inverter
   * - vss
     - Metal1
     - bus below the tail array

6.1 Failures met while drawing
------------------------------

The TopMetal1 straps from the MIM top plates were drawn 1.6 um wide and failed TM1.a, whose
minimum is 1.64 um. They are now 1.8 um wide.

In the first extraction vrst ran beside ckdp only and vdda beside dp only. ckdp then carried
5.5 fF to vrst against 0.26 fF on ckdn, and dp 3.4 fF to vdda against 0.42 fF on dn. The lines
were reordered so that each pair flanks its static line, which gives 5.4 and 4.7 fF on the clock
lines and 3.5 and 3.4 fF on the data lines.

Every tail drain line first ran across the whole array. The extracted tail nodes carried 76 fF
(t1) and 90 fF (t2) of wiring, and the dac bench at tt read settle_ps = 172.8 ps against 131.9 ps
on the schematic, DAC2 being the slower because its tail has half the current. Each line now runs
only from its spine to the farthest unit it serves, 0.3 um wide, which leaves 46 fF and 40 fF and
gives 161.5 ps.

The block bench first started its clock and data sources at their full levels while vdda rose
from zero, and ngspice stopped at the initial point ("Timestep too small" in QD1P). The sources
now ramp with vdda. At 1 GHz its settling windows then ended at the next clock crossing, where
the current has already moved because the switches follow the clock slope, and the measure
found no settled end. The bench now clocks at 500 MHz, and each window opens 100 ps ahead of its
crossing, which is taken off the result.

6.2 Results
-----------

``signoff run signoff/dac.toml`` gives zero DRC errors in the kit's deck, an LVS match, a
capacitance-only netlist, the row below met at the three corners and the planted fault caught.
The lock check passes with the note that this configuration includes no locked limits file, so
its limits are its own. The planted fault (tests/faults/dac_tail_unit.patch) draws one MT2 unit
of the fifth array row as an MT1 unit, and LVS reports MT1 at 210 um against 200 um and MT2 at
90 um against 100 um.

The block bench (benches/dac_block.sp) drives the extracted cell from 40 ohm clock sources with
50 ps edges at the clock receiver's levels at tt and loads every output with 50 ohm to vdda. Its row
block_settling (at most 200 ps) reads the worst time from a clock crossing at the cell's pins to
DAC1 and DAC2 current within 2% of final, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - tt
     - slow_cold
     - fast_hot
   * - dac_block.settle_ps
     - 117.1
     - 139.0
     - 98.7

With the layout key of dac in the modulator's configuration, the dac bench simulates the
extracted cell with the other blocks as schematics. The table below compares it with the
schematic DAC (``signoff sim signoff/bpdsm.toml dac --corner CORNER``, with ``--schematic`` for
the second figure of each cell).

.. list-table::
   :header-rows: 1

   * - Figure (extracted / schematic)
     - tt
     - slow_cold
     - fast_hot
   * - settle_ps (dac_settling, at most 300)
     - 161.5 / 131.9
     - 189.2 / 160.0
     - 138.3 / 110.8
   * - hold_margin_ps (hold_margin, at least 20)
     - 35.4 / 34.5
     - 40.0 / 39.1
     - 30.3 / 29.3
   * - loop_delay_ps
     - 550.4 / 543.9
     - 560.2 / 552.7
     - 542.6 / 536.6

The extracted cell settles 27 to 30 ps later than the schematic at every corner, and both meet
dac_settling and hold_margin with margin. Its netlist adds 46 fF and 40 fF of wiring to the tail
nodes t1 and t2 and about 13 fF to each delayed clock line (ckdp, ckdn), which the schematic
lacks.

The core's estimated wire loads all lie on nets between blocks. Those on the DAC's pins (cw_tp,
cw_tn, cw_qp, cw_qn, cw_kdp, cw_kdn, cw_d2p, cw_d2n) stay, since none lies inside the DAC.

6.3 DAC1 at 2 mA and the redraw
-------------------------------

DAC1 was doubled to 2 mA peak for the offset budget (section 13), with DAC2 at 0.5 mA. MT1 is
400u/2u in eight 50 um fingers, drawn as two four-finger halves either side of MD and MT2, at
the old current per micrometre and L = 2 um. MD (40u), MT2 (100u, two fingers with a shared
drain) and MR1 (20u) are single devices. The clock pair QC1D and QC1S has two emitters a side,
while QD1P, QD1N, QS1P and QS1N keep one, so the data pair loads qp and qn with 1.27 times the
charge of the first cut. The extracted DAC holds 17 MOS against 77 and 14 npn13G2, in
6,735 um2 against 6,894 um2. The figures of this section come from ``signoff run
signoff/dac.toml`` (SIGNOFF PASS) and ``signoff sim signoff/bpdsm.toml dac`` on the drawn DAC.

The DAC-block bench now takes its clock from the clock_rx schematic behind 50 ohm and 2 pF at
500 MHz and its line from the bias block fed by the PTAT current, and loads DAC1 with the tank
(coil, input_gm, resonator, coupling_hpf) and DAC2 with the summer. The data turns every two
clocks, about 0.1 ns after the rising edge, where the comparator's output would cross. Its
settling reads 152.7, 191.0 and 131.8 ps at tt, slow_cold and fast_hot against the 200 ps row.

The failures met on the way are listed below.

* The first DAC-block run read 336.3 ps (schematic, tt). The data turned 0.3 ns after the edge,
  so its feedthrough through the data pair's base-collector capacitance arrived after the
  return had settled. Turning it at 0.1 ns gave 143.2 ps.
* With the wider gate the DAC tails wake more slowly, and the first pulses read about 8% low at
  tt (1.84 mA) with the old bench timing. The benches now enable at 6 ns, after a 5 ns supply
  ramp, and read from 40 ns.
* The small MOS beside the switches lost their substrate ties with the old unit array (three
  LU.b errors). A p-tap strip down to the ground bus fixed them.
* DAC2 overshot by 9 to 11% as its tail node t2 dipped about 69 mV at each clock crossing. MT2
  as two separate fingers read 176.1 ps at tt and 205.6 ps at slow_cold, and as one two-finger
  device with a shared drain 161.6 and 202.7 ps. CDP and CDN at 15 fF instead of 21 fF then
  gave 152.8 and 189.7 ps with the hold margin at 38.4 ps or more.
* Shrinking CDN left its Metal5 plate 0.1 um from the top-plate riser (M5.b). CDN was moved and
  the TopMetal1 strap widened.
* The tie under the tail row lay up to 28.5 um from the upper parts of the fingers of MT1A, MD,
  MT2 and MT1B and from the top of MR1, past the 20 um that the kit's rule LU.b allows between
  any part of N+ Activ in PWell and a substrate tie. The kit's deck passed the cell, as it flags
  a shape only when no part of it is near a tie. The bus tie now turns up both ends of the row
  to its top, and ``make latchup`` (bpdsm/latchup.py) measures every part of each shape: 16.9 um
  at most in the DAC and 14.7 um in the comparator.

In the modulator's dac bench with the redrawn comparator, slow_cold read 184.3 ps of settling,
46.4 ps of hold margin and 558.3 ps of loop delay. The bench reads 10 ns of pulses from 40 ns
at a 4 ps step ceiling, within 0.5 ps of 2 ps steps at tt and fast_hot.

7 Comparator layout
===================

The comparator is drawn by layout/comparator.tcl, which Magic runs to write
build/gds/comparator.gds (``make build/gds/comparator.gds``). The npn13G2 devices are the kit's
fixed cell from sg13g2_pr.gds, each two-emitter device drawn as two cells in parallel. The
sg13_hv MOS, rppd, cap_cmim and the well ties are KLayout PCells, made one per process and read
into Magic unchanged. The master latch sits above a channel of metal3 tracks, the slave latch
and the output followers below it, and the tail mirror array below the slave row. Every pin
reaches its track by a metal4 drop, and the array joins the channel through metal4 risers at its
left end. layout/comparator.png shows the cell.

7.1 Placement for matching
--------------------------

The placements that serve matching are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Placement
     - Effect
   * - QMI1, QMI2
     - ABBA, one cell of each emitter per letter, dummy npn13G2 at both ends
     - input pair on one centroid, outer cells with the same neighbours as inner ones
   * - QML1, QML2 and QMC1, QMC2
     - ABBA each, dummies between the groups and at the row end
     - latch and clock pairs on one centroid
   * - QSI1, QSI2, QX1, QX2, QSL1, QSL2, QSC1, QSC2
     - ABBA each, neutralizers beside the slave input pair
     - slave pairs matched, neutralizer next to the pair whose kick it cancels
   * - MD, MTM, MTS, MOP, MON
     - 54 units in three rows of 18, each group point-symmetric about the array centre, a
       shorted dummy at each row end
     - every tail shares the diode's centroid, and the follower tails match each other
   * - RMP, RMN and RSP, RSN and RCSP, RCSN
     - side by side in the same orientation
     - equal loads and clock resistors
   * - p and n tracks
     - side by side between two vss shields
     - equal coupling on both sides of each differential net

7.2 Layout failures
-------------------

The first drawing put the slave row on the master row's grid. A drop from each row then met at
the same x, and wherever the slave row's track lay above the master row's, the two overlapped on
metal4, so every track shorted to vss (``signoff extract``). The slave row is now offset by half
a pitch.

The kit's deck found three rules broken. The tail units at 6.2 um left 0.6 um between their
thick-oxide layers, less than the 0.86 um of TGO.e, so the pitch is 6.5 um. The npn13G2 cells
at 7.0 um left 0.30 um between their pSD layers, less than 0.31 um (pSD.b), so they now abut
at 6.7 um. The upright via pads on the small switches had 0.025 um of metal1 at the via ends
(V1.c1), and each pad now follows its via's orientation.

With every track running the full 178 um of the channel, mp lay beside cksn and inn beside clkp.
The extracted comparator then regenerated the wrong way with 10 mV at its input (comparator
bench, tt, extracted): the master tracked +30 mV and swung to -170 mV on the slave clock's edge.
The schematic resolved 5 mV in the same bench. Each differential pair now lies between two vss
shields, and each track is only as long as its drops need. The extracted comparator then
resolves 2, 3 and 5 mV with the same delay (99.0, 99.0 and 98.9 ps, tt).

7.3 Small inputs
----------------

At 1 mV the comparator keeps its last decision, on the schematic as well (comparator bench,
tt). The master tracks the input the right way (+-2.7 mV at its outputs) but regenerates
towards the previous decision, which is the slave kick of section 1.8 at a smaller size. The
comparator's own row is therefore taken at 5 mV.

7.4 Results
-----------

``signoff run signoff/comparator.toml`` finds no DRC violation in the kit's KLayout deck and
matches 32 devices and 12 ports in LVS. The cell covers 12,963 square um, and the extracted
netlist holds 1,132 fF of wiring capacitance and no resistors. Its decision_delay row, the time
from the latch clock's rising edge to the zero crossing of q with 5 mV at the input and the DAC
as load, is listed below at each corner (comparator bench, extracted comparator).

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_delay (at most 300 ps)
   * - tt
     - 98.9 ps
   * - slow_cold
     - 112.2 ps
   * - fast_hot
     - 87.7 ps

signoff/bpdsm.toml now gives the comparator its layout, so every bench of the modulator
simulates the extracted comparator. The core's estimated wire loads all lie on nets between
blocks (cw_sp, cw_sn, cw_qp, cw_qn, cw_klp and cw_kln at the comparator's ports), so none was
removed. The dac bench with the extracted comparator and the other blocks as schematics gave the
figures below (``signoff sim signoff/bpdsm.toml dac --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - dac_settling (at most 300 ps)
     - 133.3 ps
     - 162.8 ps
     - 104.0 ps
   * - hold_margin (at least 20 ps)
     - 35.8 ps
     - 39.6 ps
     - 30.5 ps
   * - data_margin
     - 61.8 ps
     - 70.5 ps
     - 56.2 ps
   * - loop delay (DAC1)
     - 541.3 ps
     - 549.8 ps
     - 534.4 ps

The planted layout fault (tests/faults/comparator_tail_strap_via.patch) leaves out the via2 from
each tail row's gate strap to its ib track. LVS catches it, since every tail gate then floats.

7.5 Ballasted master units and the compact redraw
-------------------------------------------------

QMI and QML are now eight single-emitter units a side, each with its own 100 ohm rppd ballast
(2 um x 0.5 um) to emi or eml, at 62.5 uA a unit and 1 mA of master current. Every tail and
mirror is built from one-finger 20u/2u units of 100 uA. The master is folded into three rows of
14 cells: the two outer rows are equal (A B B A C D D C A B B A), the middle row's QML units are
symmetric about its centre, the clock pair sits at the right end as E F E F, and every row has a
dummy at each end. Each row has its own emitter buses under the ballasts, and a vss shield runs
between every pair of local tracks and between mp and mn, qp and qn, and doutp and doutn in the
channel. The extracted comparator holds 32 MOS against 123 and 50 npn13G2 (32 ballasted units,
each its own device) in 16,169 um2 against 12,963 um2. doutp to doutn reads 3.2 fF against
90 fF, and doutp to ts 0 fF against 67 fF. ``signoff run signoff/comparator.toml`` ended SIGNOFF
PASS with decision delays of 98.8, 108.9 and 91.2 ps at tt, slow_cold and fast_hot (the
schematic reads 52.4 ps at tt).

The failures met on the way are listed below, each from the comparator bench at tt on the
extracted netlist, with wiring capacitors removed from scratch copies of it to find the cause.

* The first compact placement dropped the emitters to the channel on metal4 and read 120.6 ps
  against 52 ps on the schematic, and 51.8 ps with every wiring capacitor removed. The emitter
  drops put 39 fF (eml) and 24 fF (emi) on mp. Row buses removed that, but mn to mp rose from 32
  to 50 fF.
* A riser for tm under the clock pair cut its wiring from 119 to 78 fF with no gain (125.2 ps),
  and removing the clock lines' capacitors alone gave 102.4 ps, so the clock lines were the
  cost. The master clock pair at the far left put 47 fF on cksp and cksn behind 1.5 kohm
  (149.9 ps). The slave clock resistors went back beside the slave clock pair and the master
  clock pair to the right end of the middle row (118.9 ps).
* clkp coupled to mp and clkn to mn (about 5 fF each) through the clock pair's base drops, a kick
  of the same sign at every sampling edge. The pair in the order E F E F lets each clock line see
  mp and mn equally (101.8 ps, the four decisions within 2 ps of each other).
* The mp and mn tracks moved to the top of the channel, which took mp from 147 to 129 fF and
  the delay to 98.8 ps.
* A 1.5 mA master (133 ohm loads, 15 tail fingers) in an edited extracted netlist read 95.8 ps,
  too little gain for 1.25 mW more, so it was not adopted.
* The KLayout deck found 16 M3.c1 errors at the metal3 endcaps of the eml via2s. A metal3 pad
  fixed them.

8 Clock receiver, level shifters and the whole loop at every corner
===================================================================

The figures of this section are from the schematics with estimated wire loads. Block figures of
clock_rx before its change come from a block run of clock_rx inside the dac bench's set-up at each
corner (a scratch deck that printed each tail's current, each base-collector voltage and each
follower's collector current, not kept in the repository). Figures after the change are from the
tails and dac benches.

8.1 clock_rx tails off PTAT and stages 3 and 4 saturated
--------------------------------------------------------

The 0.5 um tails of clock_rx ran +6% to +21% above their PTAT value at tt and +12% to +24% at
fast_hot, and the input bias sink MB, whose drain sits near vdda - 0.5 V, ran +21% at tt. Stages 3
and 4 take their bases from stages at the vdda level, so their base-collector junctions were
forward by their whole swing: 0.51 V (stage 3) and 0.47 V (stage 4) at tt, 0.57 V at fast_hot.
Every clock_rx mirror is now built from 50 uA units of 5 um by 1.5 um, and stages 3 and 4 swing
0.17 V (570 ohm at 0.3 mA, 340 ohm at 0.5 mA). The tails bench reads clock_rx within 1.4%, 0.8%
and 1.9% of PTAT and its worst junction at 0.19, 0.16 and 0.21 V forward (tt, slow_cold,
fast_hot). Units of 2 um length held the ratio too, but their gate (about 5 pF on the line)
left the line diode at 144 uA of 200 uA 25 ns after enable at tt. At 1.5 um the line settles
within 40 ns of enable.

8.2 DAC-clock follower cut off on every falling edge
----------------------------------------------------

The 0.4 mA emitter followers that drive the latch and DAC clock pairs fell to 1 to 3 uA of
collector current on each falling edge at every corner, because their bases fall 0.3 V in about
20 ps into some 60 fF. This is where the first cut's whole-loop runs stopped with NaN in the
self-heating node at slow_cold and fast_hot. The followers now run at 0.7 mA and keep at least
30 uA (latch clock) and 130 uA (DAC clock) through the edge. With the first long-channel sizing
(1 um units, 0.8 mA followers) the dac bench at fast_hot stopped with "timestep too small" in the
stage-1 input transistor at 24 ns, and small changes to unrelated sizes moved or removed the stop.
It did not recur at 0.7 mA, and the whole loop now runs through at all three corners at reltol
1e-4.

8.3 Clock lead after the swing change
-------------------------------------

The smaller swing of stage 3 made it faster and cut the lead of the latch clock over the DAC
clock from 13.9 ps to 7.8 ps. 40 fF of cap_cmim on each stage-3 output (CDP, CDN) sets it at
20.8 ps at tt. Together with the DAC's own 20 ps clock delay (section 4.5) the dac bench reads a
hold margin of 34.5, 39.2 and 29.4 ps and a loop delay of 543.9, 552.7 and 536.6 ps (tt,
slow_cold, fast_hot), inside 0.52 to 0.58 T and within 16 ps of each other.

8.4 sg13_lv input inverter at the top of the logic supply
---------------------------------------------------------

At vddl = 1.32 V the level shifter's lv inverter sat at the limit in DC and was kicked past it
on edges (1.3228 V at fast_hot in the first cut). The inverter now runs from a local rail made by
4 kohm from vddl and a 128 kohm bleed, decoupled by 0.6 pF of cap_cmim. A block run of one
shifter with an operating point at each corner read the rail 37.7 mV (tt), 33.9 mV (slow_cold)
and 41.6 mV (fast_hot) below vddl, for 8 to 12 uA per shifter from vddl. The input transistors
still see the input pin at vddl across gate and source, so the lv figure of the loop bench at
fast_hot is 1.32 V exactly, set by the pin and not by a kick.

8.5 Summer pair A and the run time
----------------------------------

The kit's npn13G2 mismatch draws one area factor per instance (10% sigma) whatever its Nx, so
the offset of pair A falls as one over the square root of the number of instances, not with
emitter area. 8 instances of four emitters per side, which would have cut the device count most,
give about 1.3 mV sigma from pair A alone against the 1 mV budget from the summer input to the
decision. Pair A is now 16 instances of two emitters per side (about 0.9 mV), which cut the
core's npn13G2 count from 130 to 98. The tank bench converged with it at all three corners.
The whole loop bench at tt (trim search, full-scale benches and the whole-circuit run) took
14.4 CPU minutes with reltol 1e-4, 32 single-emitter instances per side and every node saved,
and 13.1 CPU minutes with 16 instances per side and only the probed nodes saved. The first cut
took 24 minutes at reltol 1e-3 with every node saved. Both new figures were measured on a
loaded machine (load average up to 14 on 8 cores), so they are upper bounds.

8.6 Test tone set at the pins
-----------------------------

The loop bench now scales its source by the divider of the 50 ohm sources and 20 pF couplings
into input_gm, measured at 251 MHz at that corner (0.8515 at tt, 0.8620 at slow_cold, 0.8393 at
fast_hot), fits the tone at the pins over the 300 clocks and fails where it is more than 0.1 dB
from -6 dBFS. With the first-cut resonator the pins read -6.020 to -6.023 dBFS and the bitstream
-5.66 dBFS at tt, against -5.71 dBFS from the model with the same drive.

8.7 Stress from the start of the power-up
-----------------------------------------

The stress probes now read from t = 0 of a run whose supplies ramp together in 20 ns with the
clock and IF sources held at vdda in DC, enable low and the clock running. Enable comes at 120
ns, and the bench fails unless the vdda current (within 2 uA), the input pins' common mode and
every ctrim bank node (within 2 mV) agree over the two 10 ns windows before it. The pins carry
the test tone from t = 0, so their common mode is checked. With the first-cut resonator the
check failed at every corner (the bank still charging, the vdda current falling from 236 to 212
uA at tt), and the resonator pair read 2.04 V (tt), 1.78 V (slow_cold) and 2.21 V (fast_hot)
collector-emitter at the end of the ramp. The input pins sat 0.3 V below vdda 40 ns after the
ramp, because input_gm's power-down pull-up (2.1 kohm) recharged its 9.6 pF damping capacitor
and the couplings slowly. A 20 um pmos switch (M23) left the vdda current still falling from 277
to 164 uA over the windows at tt with enable at 60 ns. M23 is now 100 um wide (about 60 ohm),
and a block run of input_gm with the 50 ohm sources and 20 pF couplings read the pins 0.26 mV
under vdda at 90 to 100 ns at slow_cold, so enable moved to 100 ns. It moved on to 120 ns with
the resonator change of section 8.10.

8.8 Resonator reference starved after res_on
--------------------------------------------

With the cascoded tail and reference of section 5, the loop bench read 2.03 V (tt), 1.58 V
(slow_cold) and 2.16 V (fast_hot) across the resonator pair 40 to 60 ns after res_on, during
conversion. The cascode gate line vcas charges through 112 kohm into about 1.8 pF and needed
about 200 ns to rise. Until then the reference cascode starves the line diode, the line node
and gl rise, and the base bias sink M1 pulls the pair's bases from vdda - 0.3 V down to 1.3 V
while the tail node follows. A block run of the resonator with the bias block and the coil,
res_on stepped at 100 ns, read the bases down to 1.33 V and the tail node to 0.59 V at
fast_hot. A 3 pF cap_cmim from the enable to vcas (CK) lifts the line near its level when the
enable rises, and the diode MCG takes back the excess. The same block run then read the bases
no lower than their final 2.39 V (fast_hot), 2.16 V (tt) and 1.97 V (slow_cold), with vcas
0.1 V above its final level 50 ns after the enable.

8.9 Tails bench and the cascoded reference
------------------------------------------

The tails bench looked for a diode-connected line device in each block, and the cascoded
resonator reference closes its diode through the cascode, so the bench failed at every corner
with "0 line diodes on ib_res". It now accepts a diode closed through a cascode and passes the
npn emitters down through a cascode, so the resonator's tail counts as a tail. At tt the
resonator tail reads 0.41% from its design ratio. With the comparator and the DAC extracted,
the first CI run stopped the bench with "4 line diodes on ib_cmp": the layout splits each
mirror into its drawn units and may name a MOS's drain and source either way round. The bench
now merges MOS in parallel into one device and puts a grounded terminal at the source, and it
reads 2.15% and 0.227 V at tt on the extracted cells.

8.10 Resonator pair during the supply ramp
------------------------------------------

With the bases pulled to vdda in power-down by 4 um pmos switches, the loop bench at tt read
1.517 V across the resonator pair at 17.4 ns, near the end of the 20 ns supply ramp, and
1.41 V at fast_hot. The switches were too weak at low vdda to move the base nodes with the ramp,
and the pair's emitter node, which carries the cascode and the 193-unit mirror, lagged further.
A block run of the resonator with the bias block and the coil read 1.505 V (tt) and 1.396 V
(fast_hot) during the ramp with the 4 um switches, and 1.013 V and 0.967 V with 20 um switches,
which the resonator now has.

8.11 Offset from the summer input to the decision
-------------------------------------------------

The offset bench ramps the summer input slowly up and down between -12 mV and +12 mV and takes
the mean of the two flip points, with a bare comparator ramped beside it. Over 10 fixed-seed
mismatch samples at tt (signoff sim of the offset bench, extracted comparator and DAC) the
offset from the summer input to the decision spreads 3.65 mV sigma, against the 1 mV budget,
and the comparator alone 3.59 mV sigma. The hysteresis reads 0.8 to 1.2 mV through the summer
and 1.7 to 2.5 mV at the bare comparator. Without mismatch both offsets are zero.

The kit's npn13G2 mismatch draws one emitter-area factor of 10% sigma for each instance,
whatever its Nx, so a pair of single instances carries about 3.7 mV sigma of offset (26 mV
times 0.1 times the square root of 2). The comparator's master input pair is one two-emitter
instance per side, which alone accounts for the spread. Referred back through the summer's gain
of about 2, it still gives about 1.8 mV, and summer pair A (16 instances per side) about 0.9 mV.
Meeting 1 mV needs the master input pair as 16 or more instances per side and pair A as about
32, which changes the drawn comparator. This is the first recorded attempt at the row.

8.12 Crossed corners
--------------------

Each block's shortest bench ran once outside CI at four crossings of the specification's
ranges, from a scratch configuration (not committed) that includes signoff/bpdsm.toml and adds
the crossings as corners: ss at -40 C and 2.25 V with bcs resistors, capacitors and HBTs; ff at
85 C and 2.75 V with wcs ones; ff at 85 C and 2.25 V; and ss at -40 C and 2.75 V. The dac bench
met dac_settling (at most 153.5 ps) and hold_margin (at least 27.1 ps), the powerdown bench read
at most 0.141 uA and stayed static, and the stability bench met bias_loop_stability (at least
58 deg) and bias_loop_gain (at least 47.6 dB) at all four. input_common_mode missed at ff with
wcs passives, -74.1 mV from design. The Widlar reference of section 3 reads -18.4 mV there, and
the own row input_common_mode_crossed now covers that crossing (section 3.6). The tails bench could not run at the
crossings, because it did not yet find the resonator's cascoded line diode (section 8.9); it was
not run again there. The resonator crossings are in section 5.6.

8.13 Tank bench start point in mismatch samples
-----------------------------------------------

Over five fixed-seed mismatch samples at tt, the resonator bench stopped in samples 3, 4 and 5
before the trim search began. The tank bench's operating point at 27 C, started from zero at
full supply, ended with "The temperature limiting function received NaN" and "timestep too
small" (trouble named at npn13G2 instances of input_gm and summer pair B) with every solver
setting the bench tries. Samples 1 and 2 ran. Once a start point was found, sample 3 failed
again in its gtrim sweep: the operating point at gtrim 0, started from the .nodeset lines of
gtrim 3, ended with NaN in the same way.

The tank bench now finds each start point with a transient at 27 C in which vdda, the bias
supply and the trim levels ramp from 0 V in 20 ns. At 300 ns its node voltages are handed to the
operating point (or the temperature sweep to a held condition) as .nodeset lines, and the result
of that is the start point. Nodes that move by more than 1 mV over the last 10 ns of the
transient are left out. These are mainly the ctrim bank nodes, which the ramp couples up by as
much as 1.5 V and which decay back to vss through their 194 um rppd resistors with time
constants up to about 0.6 us. With every node kept, the start point from a 100 ns transient
failed at every gtrim code of samples 3, 4 and 5. With the moving nodes left out, it converged
at every code. Each gtrim code gets its own start point, found once per corner at ctrim 7,
because gtrim moves the pair's tail current. ctrim switches only the capacitor banks, whose
nodes sit at vss in DC, so the codes of one gtrim code share a start point and a deck.

A run of the resonator bench with five samples at tt
(``signoff sim signoff/bpdsm.toml resonator --corner tt --samples 5``) gave the figures below.
Samples 1 and 2 read the same as in a run of the same netlists before the change.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Sample
     - ctrim
     - gtrim
     - Peak (MHz)
     - Q
     - Ring ratio
   * - 1
     - 7
     - 5
     - 249.305
     - 230.1
     - 0.0245
   * - 2
     - 7
     - 3
     - 249.319
     - 140.3
     - 0.0018
   * - 3
     - 7
     - 4
     - 249.304
     - 180.3
     - 0.0150
   * - 4
     - 7
     - 4
     - 249.310
     - 169.1
     - 0.0442
   * - 5
     - 7
     - 6
     - 249.387
     - 150.7
     - 0.0064

Every sample meets resonator_q_mismatch, resonator_quiet_mismatch and resonator_peak_mismatch.
The resonator bench at tt, slow_cold and fast_hot gives the same figures as before, and the
resonator_held bench at tt meets its rows (held Q 93.9 at -40 C and 2.75 V, held peak error
-0.337%). The seven extra start points lengthen one trim search from 38 s to 52 s of CPU time
(sample 1 on one core).

8.14 Whole loop stopped at slow_cold while input_gm wakes
---------------------------------------------------------

With the substrate ties beside the DAC's tail row (section 6.3), whose extracted netlist moved
by 0.3 fF at most, the loop bench at slow_cold stopped at 160.5 ns, 40 ns after enable, with
"timestep too small" in input_gm's Q1 at reltol 1e-4. The DAC drawn before the ties ran through
the same bench. A copy of the stopped deck that wrote input_gm's nodes read Q1's base at
2.31 V, its collector at 1.377 V and its emitter at 1.360 V there: while input_gm wakes, its
input pair saturates, with the base-collector junction up to 0.93 V forward, until the
common-mode loop pulls the pins from vdda (2.25 V) to their 1.40 V by about 190 ns (the same
nodes in the run at 5e-5). The deck ran through at reltol 5e-5. The bench now
retries the whole circuit once at 5e-5 when ngspice stops with "timestep too small", fails on
any other error or a second stop, and prints the reltol that ran through.

At slow_cold the retried run (``signoff sim signoff/bpdsm.toml loop --corner slow_cold``,
comparator and DAC extracted) reads the figures of the run before the ties to the fourth
digit: tone -5.6389 dBFS, valid 139.1 ns, power 32.814 mW, npn_vce 1.2104 V against
1.2103 V, and the tank swing 89.23 mV against 89.20 mV. Its whole-circuit CPU time rose from
927 s to 1,536 s, the stopped run included.

9 Behavioural model
===================

The model (bpdsm/model.py) solves the loop exactly between clock edges. Its tank takes half of the
differential current, so one DAC1 pulse moves it by 12.8 mV, and with design values the maxima of
300-clock windows have a median of 33 to 37 mV against 34.8 mV in the transistor loop at tt. C and
G place the pole of the whole filter, and with it the impedance peak, at f0 with the given Q (19.50 pF
and -6.00 mS at 250 MHz and Q 250). The earlier sizing left out G·Rs and put the peak 0.12% high.
Jitter is a charge error at each DAC edge, the input noise enters at the tank, the summer is one
pole with the direct path behind it, and the pair's conductance compresses with the envelope. The
SNDR now gives the tone's bins the mean noise density of the band, where it dropped them and read
about 0.5 dB high with 2^14 samples.

The 1-bit discrete-time loop with NTF 1 + z^-2 gives 54.5 dB on the worst of 12 tones at
-6 dBFS, against the linear estimate of 53.5 dB. With a lossless tank, exact cancellation and a DAC
impulse 0.01 T after sampling the model gives 54.2 dB. With the design pulse (0.52 T to 1.02 T)
and k = -0.1 it gives 52.3 dB, because a pulse centred 0.77 T after sampling keeps the noise zeros
but adds NTF poles that a one-sample direct path cannot remove. One 12-tone run takes 0.84 s of
one core.

9.1 Parameters
--------------

The model takes the parameters below from the block benches of one corner. The design values are
those of every table in this section.

============  ========  ===============  =====================================================
Name          Unit      Design           Meaning
============  ========  ===============  =====================================================
f0            Hz        250e6            impedance peak of the whole tank
q             -         250              effective Q of the whole tank
inductance    H         20e-9            coil
series_r      ohm       6.28             coil loss
rcor, ccor    ohm, F    2000, 1.5e-12    coupling high-pass
c_in          F         0.09e-12         summer input and wiring
summer_gain   V/V       2.0              summer pair A
summer_pole   Hz        3e9              summer bandwidth, one pole
t_d, width    s         0.52e-9, 0.5e-9  DAC1 pulse start after sampling, width at half height
dac1, dac2    A         1e-3, 0.5e-3     DAC peaks of (ip - in)
r_direct      ohm       4.85             summer output per DAC2 (ip - in), k = -0.100
t_d2, width2  s         as DAC1          DAC2 pulse edges
offset        V         0                at the summer input
jitter        s rms     0                on every DAC edge
input_noise   V/rt(Hz)  0                at the pins, differential
r_eff         ohm       440              input stage, (ip - in) units
compression   -         0                fall of the pair's conductance at 50 mV
period        s         1e-9             clock period
============  ========  ===============  =====================================================

9.2 Q of 80 with the peak 0.5% off
----------------------------------

The case that both resonator rows allow is given below (model, design values), from
``make model-q80``. It misses the 46 dB of the specification on both sides.

=========  ==========  ================  =========
Peak       f0 (MHz)    Worst tone (MHz)  SNDR (dB)
=========  ==========  ================  =========
-0.5%      248.750     250.122           45.72
+0.5%      251.250     249.878           44.91
=========  ==========  ================  =========

9.3 Offset at the summer input
------------------------------

The worst tone against the offset at the summer input is given below (model, design values), from
``make model-offset``.

===========  =========
Offset (mV)  SNDR (dB)
===========  =========
0            50.79
1            50.22
2            48.31
3            44.77
4            42.99
5            41.19
===========  =========

The 3 GHz summer pole acts as extra loop delay and doubles the cost of an offset. With the summer
pole out of the way (1e12 Hz) and k = -0.1, 5 mV takes the worst tone from 49.64 to 44.95 dB.

9.4 Loop delay and direct path
------------------------------

The worst tone in dB for the loop delay against the direct path k is given below (model, design
values), from ``make model-delay``. DAC2 keeps the edges of DAC1, and r_direct is set for each k.

=======  ======  ======  ======  ======  ======  ======  ======  ======
t_d / T  0       -0.05   -0.10   -0.15   -0.20   -0.30   -0.40   -0.50
=======  ======  ======  ======  ======  ======  ======  ======  ======
0.50     49.22   51.64   49.58   49.64   47.77   48.16   45.46   42.48
0.55     45.36   47.91   48.21   50.66   50.81   51.02   46.91   45.78
0.60     42.82   40.38   40.22   42.30   44.64   49.22   51.16   48.75
0.65     37.43   37.33   35.94   38.07   39.20   38.92   43.08   48.59
=======  ======  ======  ======  ======  ======  ======  ======  ======

The best k moves from about -0.05 at 0.50 T to -0.4 at 0.60 T. Only 0.55 T holds above 50 dB over
a span of k (-0.15 to -0.30), and at 0.65 T no k in the grid reaches 49 dB. Single tones move by
1 to 2 dB between neighbouring cells, so one cell is not a choice on its own.

9.5 Spectrum and input level
----------------------------

``make model-plots`` draws doc/plots/model_spectrum.png and doc/plots/model_sndr_level.png from
a parameter file (MODEL_JSON, design values by default). The worst of 4 tones peaks at 51.1 dB
at -6 dBFS and falls to 45.1 dB at -3 dBFS and 28.1 dB at 0 dBFS. Below -40 dBFS the idle tones of
the noise-free 1-bit loop fill the band, and from -45 dBFS down no tone stands above them. The
discrete-time loop with NTF 1 + z^-2 behaves alike (7.4 dB on one tone at -42 dBFS).

10 Wake-up sequencer verification and flow
==========================================

wake_seq is checked in Icarus by two benches, and laid out once through the kit's stock
OpenROAD flow. The command bench sequencer (benches/sequencer.py) compiles and runs both Icarus
benches against rtl/wake_seq.sv. The command bench flow (benches/flow.py) runs the flow from the
RTL in build/flow and reads its reports. No SPICE corner bears on either bench, so both run once.
Each fails, printing no figure, when a tool is missing, a compile or a run fails, or a verdict
cannot be read.

10.1 Icarus bench and reset test
--------------------------------

The self-checking bench (benches/wake_seq_tb.sv) runs wake_seq beside a model of the analog
core. The model lets the bias lines settle only while bias_on is high. It counts an error when
the pair or the DAC is released before 8 clocks (64 ns) of bias, and when valid rises before
both have run for 6 clocks (48 ns). At every falling clock edge the bench compares the four
outputs with the sequence counted from enable. Two synchronizer stages and the output register
put bias_on on the third rising edge, res_on and dac_run follow on the 11th and valid on the
17th. The bench also fails when valid comes more than 144 ns after enable, when an output is
still high 1 ps after en falls or fell later than en, and when an enable pulse shorter than a
clock raises an output or moves the state out of OFF.

The stimuli are the fixed lists below, with the clock's first edge at 2 ns and a period of 8 ns.

=============================================  ==================================================
Case                                           Values
=============================================  ==================================================
Wake-up, en rising after a clock edge          0.001, 0.5, 3.0, 4.5, 7.5 and 7.999 ns
en falling 2 ns after edge N, clock running    N = 0, 1, 2, 3, 4, 7, 10, 11, 12, 16, 17, 18, 30
en falling with the clock stopped, after edge  1, 3, 11, 16 and 17, then a new enable before the
                                               clock restarts
Pulses (start before an edge / width, ns)      7.0/0.5, 7.0/6.9, 3.0/0.001, 0.5/1.0,
                                               0.001/0.002, 4.0/7.9, 7.9/7.95, 0.1/7.99,
                                               7.99/7.98
=============================================  ==================================================

The reset test (benches/wake_seq_reset_tb.sv) counts every output that reads X or Z. It reads
them 1 ps after en falls from X at power-up, after each of the first clocks with en low, and
through a wake-up. It then sets every register to X while running and drops en, and sets every
register to X with en already low, where only the clock clears them. A second instance holds en
low from time 0 without an edge and is read after each of its first 20 clocks.

10.2 Flow
---------

flow/config.mk takes wake_seq through the ihp-sg13g2 platform of ORFS with the settings below.

==========================  ==========================================================
Setting                     Value
==========================  ==========================================================
Corners                     slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
Clock                       clk_seq, 8 ns, uncertainty 0.2 ns (setup) and 0.05 ns (hold)
Derate                      set_timing_derate -early 0.95 and -late 1.05, in the SDC
Ports                       en 2.0 ns (max) and 0.5 ns (min), outputs 2.0 and 0 ns, 10 fF
Die and core                150 by 150 um, core 22.5 um inside the die
Clock tree                  CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100
Tracks                      0.48 um in x and 0.42 um in y on Metal1 to Metal5
Global routing              layer adjustment 0.3
Fill cells                  sg13g2_fill_1 and sg13g2_fill_2, no decap cells
Repair after the tree       SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL with a 0.1 ns hold margin
==========================  ==========================================================

en is the asynchronous clear of every register. Its release is timed like a port, so recovery
and removal are checked at every register, and the SDC gives the reason this is safe for an
input that can change anywhere in the cycle. flow/timing.tcl reads the routed block and its
SPEF at both corners with the committed SDC, and fails on an unconstrained endpoint or a slew,
capacitance or fanout violation. Setup slack includes recovery and hold slack includes removal. The
derate figure is measured as the ratio of a register path's delay with and without the derate,
late and early at each corner. route_violations adds the detailed router's count (5_2_route.json)
to the items of the platform's KLayout deck.

10.3 Results
------------

The figures below are from ``signoff sim signoff/bpdsm.toml sequencer --out build/signoff/seq``
and ``signoff sim signoff/bpdsm.toml flow --out build/signoff/flow``.

==================  ==================  ========================================  ============
Row                 Figure              Value                                     Limit
==================  ==================  ========================================  ============
sequencer_bench     failures            0 in 677 checks                           at most 0
sequencer_reset     unknown_outputs     0 in 117 checks                           at most 0
sequencer_setup     setup_slack_ns      5.013 ns (slow), 5.476 ns (fast)          at least 0
sequencer_hold      hold_slack_ns       0.151 ns (fast), 0.442 ns (slow)          at least 0
sequencer_derate    derate_pct          5.00                                      at least 5
sequencer_route     route_violations    0                                         at most 0
==================  ==================  ========================================  ============

valid came at most 136.0 ns after enable in the bench. Synthesis gave 53 cells with 11
flip-flops (945 um2), and the whole flow with its DRC and timing took about one minute. The
worst setup path runs from the dac_run register to its port, and the worst hold path from the
state register to the valid register at the fast corner.

The planted fault tests/faults/wake_seq_valid_early.patch raises valid one clock early. Applied
to a copy of the project by hand, the sequencer bench read 35 failures and missed
sequencer_bench. Ten variants of the RTL made by hand in a scratch copy (not committed) each
raised failures in the bench: valid one clock early, one synchronizer stage, the outputs or the
synchronizer cleared only by the clock, the synchronizer not cleared, the pair and DAC one clock
early, BIAS one clock long, dac_run one clock late and valid not cleared. Three of them (outputs
cleared only by the clock, synchronizer not cleared, valid not cleared) also read 8 to 32
unknown outputs in the reset test.

10.4 Global density on a lone block
-----------------------------------

The first routed block read 15 items in the platform's KLayout deck, all of them global density
rules (Activ, GatPoly, Metal1 to Metal5 and both top metals) over the 150 um die. The flow's metal
fill left 13. These rules hold for the filled chip, not for a block inside the macro, so the
flow bench runs the deck with its own switch densityRules=false and reads 0 items. Density must
be checked on the whole macro.

10.5 Bench race at the mid-cycle read
-------------------------------------

The first bench run reported one failure. en rose 4.0 ns after an edge, on the falling edge
where the outputs are read, and the read saw en high with the edge count of the previous case.
The count now restarts in the step that raises en, and no case changes en on a falling edge.

10.6 Synchronizer clear not seen
--------------------------------

A variant whose synchronizer was cleared only by the clock passed the bench at first, because
the clock always ran with en low before the next enable. The stopped-clock cases now raise en
again before the clock restarts, and the variant reads 27 failures.

10.7 Fanout count crashes OpenROAD
----------------------------------

sta::max_fanout_violation_count stopped OpenROAD 26Q2 with a segmentation fault in the timing
script. The script now reads the violators from report_check_types instead, which lists none
on the routed block, where four nets drive exactly the limit of 8 loads.

10.8 res_on lost in the co-simulation
-------------------------------------

In a clean-clone run of the check (commit cea3dd4) the loop bench read -7.81, -7.32 and
-8.71 dBFS at tt, slow_cold and fast_hot, with the model gap at 2.19, 1.74 and 2.96 dB and
10 mW less power at tt than the runs before. The stress probes showed that res_on never rose
in the analog deck while dac_run, bias_on and valid did. The RTL set res_on and dac_run from
the same expression on the same edge. The tt deck of that run, cut to 240 ns, was run twice
more on one machine: res_on rose in one run and stayed low in the other, so the
co-simulation of d_cosim and Icarus loses one of two outputs that change on the same edge,
and not always. dac_run now rises one clock after res_on, and valid six clocks after
dac_run, so no two outputs change on one edge. The self-checking bench expects the new edges
(res_on at the 11th rising edge after enable, dac_run at the 12th, valid at the 18th), reads
0 failures and 0 unknown outputs, and the planted early valid still fails it (31 failures).
Valid now comes 8 ns later.

The staggered outputs were not enough. The next clean-clone run (commit 71b0975) read -5.66
and -5.64 dBFS at tt and slow_cold but -8.41 dBFS at fast_hot, with res_on again stuck low.
The loop now co-simulates wake_seq Verilated by ngspice's vlnggen (make rtl builds
build/rtl/wake_seq_cosim.so from rtl/wake_seq.sv and the vector-port wrapper
benches/wake_seq_cosim.v), which runs inside ngspice's own thread. Two runs of the fast_hot
deck cut to 240 ns both showed res_on, dac_run and bias_on rising, with equal figures. The
self-checking bench and the reset test stay in Icarus.

11 Model bench
==============

The command bench model (benches/model.py) measures every parameter of the behavioural loop
at its corner and then runs the model. The blocks are simulated through the corner's header
and netlists, with the comparator and DAC extracted. bpdsm/blocks.py holds the benches and
the fits, which are tested in tests/test_blocks.py. The loop bench feeds the model from the
same functions, without offset, input noise or the clock receiver's jitter, which its
noiseless transient does not have.

=========================  ==============================================================
Parameter                  Block bench
=========================  ==============================================================
f0, Q                      trim search of the tank bench (refined impedance peak, signed Q)
tau_c, high-pass gain      AC of the trimmed tank bench, (hp - hn) / (tankp - tankn)
                           fitted as g s tau / (1 + s tau) from 1 to 100 MHz
summer gain and pole       AC, (sn - sp) / (hp - hn) fitted as one pole from 10 MHz to 1 GHz
direct path                AC, (sn - sp) per ampere of DAC2 (ip - in) sunk from d2p and d2n
compression                ring-down through 50 mV (as the resonator bench)
Reff                       input_gm at the pins at 251 MHz (as the loop bench)
DAC edges and peaks        60 ns transient of the dac bench's parts, comparator toggling;
                           half-height edges after the latch clock, peak = charge / width
offset                     the offset bench's ramps, summer input to the decision
input noise                .noise of the tank bench at the summer output over 248 to
                           252 MHz, referred to the pins by the AC gain
jitter                     0.5 ps at the pins, and the clock receiver's input-referred noise
                           in its 3 dB band over the clock slope at the pins
=========================  ==============================================================

The run also checks that rppd and rsil make noise: one resistor of each, alone, reads 1.000
of 4kTR in .noise at every corner. Both noise figures are estimates from .noise at the
operating point.

11.1 Jitter read at the limiting output
---------------------------------------

The first estimate divided the integrated noise of the DAC clock pair (30 mV rms at its
balanced point, 1 MHz to 20 GHz) by the slope of that clock in the transient (11.9 mV/ps) and
gave 2.5 ps at tt. At the balanced point the four stages have their full small-signal gain of
113, which a limiting receiver never has on an edge, so that figure is far too high. The bench
now refers the noise to the pins, integrates it over the receiver's 3 dB band and divides by
the slope of the clock at the pins, which gives 0.027 ps at tt.

11.2 Clock receiver operating point at fast_hot
-----------------------------------------------

With the DAC as its load, the noise deck's operating point failed at fast_hot (gmin and source
stepping, NaN in the DAC). The DAC's clock input is now 80 fF per side and the comparator's
50 fF, both estimates.

11.3 Offset ramps stopped at fast_hot
-------------------------------------

The offset deck stopped at fast_hot with "timestep too small" in clock_rx's input pair at
151 ns, with reltol 1e-4, with tighter abstol and vntol, with maxord 2, with a 7 ps or a 4 ps
step ceiling and with gmin 1e-15. It ran through at reltol 5e-5, so the model bench retries the
offset deck at that setting. The offset ramps were also shortened from 125 to 64 clocks each
way (0.375 mV a decision), because the deck took about 8 CPU minutes a run and runs in every
mismatch sample of two benches.

11.4 Noise and gain grids
-------------------------

ngspice steps a logarithmic .noise grid slightly differently from an .ac grid with the same
points per decade (0.24% apart at 20 GHz), and the first bench refused the pair. The gain is
now carried to the noise grid in log frequency, and grids more than 1% apart still fail.

11.5 Direct path sign
---------------------

The bench reads the summer's response (sn - sp) to DAC2's (ip - in), which is -10.2 ohm at tt,
while the model subtracts r_direct times DAC2's current. The bench hands the model the negated
figure, so k reads -0.24 at tt, where the design grid of section 9.4 is flat within about 1 dB
from k = -0.15 to -0.3 at 0.55 T.

11.6 Planted fault on Rcor
--------------------------

The planted circuit fault must fail a model row at every corner. Rcor ten times too long gave
45.95 dB with the tt parameters of a first run (worst of 12 tones), too close to the limit to
fail at every corner. Rcor a decade short (200 ohm, tests/faults/rcor_decade_short.patch) moves
the high-pass corner to about 500 MHz and gave 31.9 dB, so that is the planted slip.

11.7 gtrim target
-----------------

With the codes held, the four crossings moved 1/Q at tt by -0.00017 to +0.0035 (Q 139.8 held at
143.1 and 93.9). The trimmed 1/Q must therefore lie within 0.00267 to 0.009 (Q 111 to 374), and
half a gtrim step (up to 0.002 at tt and fast_hot) leaves 0.0047 to 0.007 for the target. The
SNDR prefers a high Q, so the target moved from Q 170 to Q 200, the high end. tt now trims to
gtrim 5 (Q 285.6), and its held crossings read Q 139.4 to 306.6 (model bench, tt). slow_cold and
fast_hot keep their codes.

11.8 Direct path and loop delay chosen together
-----------------------------------------------

With the gtrim target at Q 200, the first model bench run at the three corners read 47.38,
47.43 and 45.92 dB (tt, slow_cold, fast_hot), with k at -0.245, -0.216 and -0.258 and the
loop delay at 548, 557 and 541 ps. Sweeping k with each corner's parameters moved the mean over
the 12 tones up by 0.5 to 1 dB towards k = -0.15 to -0.18, and at fast_hot k = -0.17 gave
49.7 dB on the worst tone of 2^16-sample records against 46.8 dB at -0.258. The longer record
alone did not lift the worst tone, which stays near 249.5 MHz. Pair B's degeneration rose from
540 to 810 ohm per side (l = 18.3 um), which sets k to -0.173, -0.152 and -0.183. The model
bench then read 48.58, 47.35 and 48.54 dB, stable_rc20 1 at each corner, and sndr_held 47.15,
46.15 and 47.15 dB.

11.9 SNDR in mismatch samples
-----------------------------

The model bench over the five fixed-seed mismatch samples at tt (CI run of commit 91a06c8)
read 42.81, 42.32, 37.79, 49.25 and 47.54 dB, with offsets from the summer input to the
decision of 3.00, -3.19, 6.56, 0.38 and 0.94 mV. The other parameters moved little from the
nominal run (48.58 dB, offset 0.00 mV), so the offset sets the row, as the offset sweep of
section 9.3 predicts. sndr_mismatch stays listed in signoff/pending with 37.79 dB until the
offset is cut (section 8.11, row offset_sigma). This is the row's first recorded attempt.

11.10 Offset sources
--------------------

The second attempt at offset_sigma drew summer pair A as 32 single-emitter instances per side,
at the same emitter area as the 16 two-emitter instances. Over the 10 fixed-seed samples at tt
(offset bench, summer from the schematic, comparator and DAC extracted) the offset from the
summer input to the decision read 4.13, -1.50, -1.50, 4.13, -0.56, 5.06, -6.56, 2.81, -6.75 and
6.75 mV, 4.75 mV sigma, against 3.60 mV before. Every draw moves when the netlist changes, and
10 samples cannot resolve the 0.3 mV that pair A was expected to gain, so the change was not
kept. The runs below then located the offset. Each used the offset deck of the CI run at tt,
with the kit's mismatch switched off (mm_ok = 0) in every cell but the one under test.

* The summer alone, in a DC sweep of its input with the comparators removed, gave 1.05 mV sigma
  over 10 seeds. Pair A (16 instances a side) accounts for about 0.92 mV of it.
* The clock receiver with the bias block, and the DAC, gave at most 0.19 mV in four seeds each.
* The comparator alone gave -4.31, -6.38, 2.63, 0.94, -0.75, 1.50, 2.63 and 1.50 mV at the
  summer input over 8 seeds (3.35 mV sigma), and the bare comparator at its own input 4.13, 0.38,
  -9.94, 1.31, 0.56, 9.19 and -3.75 mV (6.0 mV sigma); in the eighth seed its flip lay outside
  the +-12 mV ramp. The bare comparator's ramp now spans +-24 mV.

Nominal runs with 10% more emitter area on one device of the comparator (a parallel copy with
m = 0.1, no mismatch) read the offsets below at the summer input and at the bare comparator.
The regeneration pair QML reaches the input almost as strongly as the input pair QMI, and the
slave latch, the neutralizers and the clock pair not at all.

=======  ====================  ======================
Device   Summer path (mV)      Bare comparator (mV)
=======  ====================  ======================
QMI1     -1.50                 -2.63
QML1     -1.13                 -2.25
QSI1     0.00                  0.00
QSL1     0.00                  0.19
QX1      0.00                  0.19
QMC1     0.00                  0.19
none     0.00                  0.19
=======  ====================  ======================

The step is 0.375 mV at the summer and 0.75 mV at the bare comparator in these runs. The kit
draws one 10% emitter-area factor per npn13G2 instance whatever its Nx, and the extracted
netlist that the sign-off simulates merges parallel npn13G2 units into one instance with their
emitters summed: the two single-emitter units that the layout draws for each side of QMI and QML
become one instance with nx = 2. Drawing more units in parallel therefore does not lower the
simulated offset. Units that are not in parallel, each with its own emitter ballast resistor,
stay separate draws, as they are separate devices in silicon. With the comparator at about
6 mV sigma at its own input and the summer gain of 1.97, the comparator sets about 3 mV of the
3.6 mV at the summer input. An earlier version of this section concluded that about 30 units a
side would meet 1 mV. By the rule of section 13.1 they would not: the summer's own 0.92 to
1.05 mV remains, and 30 comparator units a side would still leave 1.07 to 1.19 mV in all.

11.11 Stretch row
-----------------

The stretch row asks for 50 dB. The first model bench runs with the gtrim target at Q 200 read
47.38, 47.43 and 45.92 dB (section 11.8), and with k set to about -0.17 through pair B's
degeneration 48.58, 47.35 and 48.54 dB (tt, slow_cold, fast_hot). A third, model-only attempt
at slow_cold, the worst corner, took its parameters from that CI run and moved one at a time:
k from -0.10 to -0.20 gave 46.65, 46.19, 47.59, 47.78 and 47.09 dB (at -0.10, -0.13, -0.15,
-0.17 and -0.20), and Q of 200, 250 and 300 gave 47.56, 47.69 and 48.74 dB. Without input noise
the corners read 49.76, 47.53 and 48.84 dB, and without clock jitter 47.81, 46.97 and 49.33 dB,
so neither noise source holds the worst tone down by more than 1.2 dB. The worst tone follows
the loop's own pattern near 249.5 MHz, and no single knob in reach gives 50 dB. The row stays
listed with 47.35 dB.

11.12 Comparator with ballasted master units
--------------------------------------------

The third attempt at offset_sigma and the second at sndr_mismatch changed the comparator's
schematic: each side of QMI and QML became 8 single-emitter units, every unit with its own
100 ohm rppd ballast (2 um by 0.5 um) to the shared emitter node. At 62.5 uA a unit the ballast
drops 6.25 mV and lowers the pair's gm by about 19%, and one such resistor spread 1.06% sigma
over 20 seeds. The units are no longer in parallel, so each stays a draw of its own. The drawn
comparator still has two units a side without ballast, so the figures below come from a scratch
configuration that simulates the comparator from its schematic, and the product keeps the drawn
comparator until its layout follows the schematic.

Over the 10 samples at tt the offset bench read 2.95 mV sigma through the summer and 4.98 mV at
the bare comparator with the unchanged schematic, and 0.83 mV and 1.24 mV with the ballasted
units. Four units a side with 50 ohm ballasts gave 1.71 mV and 1.80 mV. The per-sample offsets
through the summer are given below in mV.

=======  =======  =======  =======  =======  =======  =======  =======  =======  =======
1        2        3        4        5        6        7        8        9        10
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======
-0.375   1.500    0.000    -0.938   1.313    0.000    0.750    -0.750   -0.375   0.375
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======

The comparator bench (decision delay at 5 mV) read 51.25 ps against 45.7 ps, and the dac bench
at tt a loop delay of 550.4 ps, a hold margin of 36.7 ps and 161.5 ps of settling, all within
their rows. Without mismatch both offsets read zero, and the hysteresis fell from 1.89 to
0.39 mV through the summer.

The model bench on the same scratch configuration read 48.64 dB without mismatch and 48.02,
48.02, 48.46, 47.24 and 45.78 dB over the five samples. Sample 5 keeps a summer offset of
1.31 mV and trims to Q 150.7 at 249.387 MHz, and its worst tone (249.023 MHz) sits 2.6 dB below
its next worst. The row would still miss by 0.22 dB with this schematic.

The comparator was then redrawn to this schematic outside the product: 40 master cells at
6.7 um (QMI and QML each as four ABBA groups with dummies) and a ballast above every unit, with
emi and eml on their own metal3 tracks. Its own configuration ended SIGNOFF PASS (DRC, LVS with
every unit extracted as its own device, the decision_delay row and the layout fault), at
22,832 um2 against 12,963 um2. With it extracted, the offset bench read 0.375, -0.750, -0.750,
-0.375, 0.375, -0.375, 1.500, 1.500, -3.000 and 0.000 mV over the 10 samples (1.29 mV sigma,
the bare comparator 1.43 mV), so the row still misses. The decision delay at 5 mV rose to
174.5, 194.5 and 157.5 ps (tt, slow_cold, fast_hot) and the DAC settling to 221.8, 266.3 and
202.3 ps, because the master outputs now carry 16 collectors and 8 bases each on tracks about
215 um long, while the loop delay stayed at 547.8, 557.0 and 540.3 ps and the hold margin at
40.4, 43.6 and 35.0 ps. The model bench with this layout extracted (signoff sim at tt with 5 samples) read 49.63 dB
without mismatch, against 48.58 dB with the drawn comparator, and 48.15, 48.88, 49.24, 47.97
and 48.47 dB over the five samples, whose offsets were 0.375, -0.750, -0.750, -0.375 and
0.375 mV. This third attempt meets sndr_mismatch on the trial layout. The schematic and this
layout are still not taken into the product: the longer settling leaves slow_cold 34 ps under
its limit, the offset row is still missed, and the loop, tails and model benches have not run
with them at slow_cold and fast_hot. A shorter master row, with the units of each side folded
into two rows about the emitter tracks, is the next step.

12 Sign-off cost
================

The check's cost is the CPU time of every ngspice run at every corner and sample, and under
the planted faults. Every ngspice run of a command bench notes its CPU time (user plus system)
in cpu.txt in its own folder, ``make costs`` prints them by bench after a check, and .ci/run
prints the CPU hours, wall time and load average of the whole run. Deck benches (dac,
powerdown, no_vddl, comparator, dac_block) run inside signoff and appear only in the total.

12.1 History
------------

The clean-clone CI run of 91a06c8 took 102 minutes on 8 cores. From e50d8b0 to bc653a2 the
benches of one check shared ngspice runs of the same deck through a store under build/memo,
which cut the wall time to 62 minutes but let rows be judged on other benches' runs and let a
planted fault's rows reuse unchanged decks. The clean-clone run of bc653a2 took 10.8 CPU hours
with the store and its rows took about 2.1 more from other benches' runs. The store and its
deck key are removed, and every bench simulates what it prints.

12.2 Changes
------------

The runs were made cheaper instead, by simulating less.

* Offset: the slow ramps (about 180 ns with two comparators, about 650 s a run) became one
  117 ns transient whose clock starts at 30 ns, with a servo on each path (section 13.2),
  199 s at tt.
* DAC timing: the model and loop benches read ten pulses from 40 ns to 50 ns at a 4 ps step
  ceiling instead of 60 ns at 2 ps (113 s at tt against about 650 s). The loop bench takes
  its full scale from the held pulses of the same run, so it runs one DAC transient instead
  of two. The dac bench itself runs 50 ns at 4 ps (about 105 s a corner against 294 s).
* Held crossings: the ring ratio at each crossing comes from the held AC peak and Q as
  exp(-pi f t / Q) over the 1.9 us of the resonator bench's ring-down, which stays the one
  2 us transient. Four ring-downs a corner are gone.
* Mismatch samples skip figures whose rows are judged at the corners alone (the 50 mV
  ring-down of the resonator bench, the held crossings of the model bench).
* Extraction: the redrawn comparator extracts 32 MOS instead of 123, the DAC 17 instead of
  77. The loop deck fell from 479 to 359 npn13G2 and MOS instances, and its whole-circuit
  transient from 2,348 CPU s (tt, bc653a2) to 1,011 s and 1,070 s at slow_cold and fast_hot,
  about 5 ms per instance per simulated ns against 8 ms.
* The no_vddl deck runs with the clock and input quiet, because the clock receiver is off
  without vddl. It read 0.175 uA and 0.045 uA between its windows at fast_hot.

Three levers were tried and not taken.

* reltol 1e-3 for the loop: at fast_hot the self-heating node of summer pair B (xqbp[7]) read
  NaN at 171 ns and the run stopped with "timestep too small" (signoff sim with the loop deck
  of a scratch bench, comparator and DAC of bc653a2). The loop stays at 1e-4.
* An earlier enable: the power-down vdda current of the whole core at fast_hot averaged
  9.8 uA from 50 to 100 ns and 0.77 uA from 100 to 150 ns, so the settle check (2 uA between
  two 10 ns windows) needs about 100 ns. Enable stays at 120 ns.
* A shorter tails window: with the input source at the pins' bias level the input stage
  settled in 43 ns, but the resonator's line still read 177.8 uA of 200 uA at 70 ns, so the
  bench keeps its 106 ns.

Offset trials from a fresh operating point per bisection step were tried before the servo.
They cost 8.5 s a trial at tt, but the operating point needed gmin stepping at every trial,
failed at fast_hot with the clock receiver balanced, and in mismatch samples it fell back to a
transient operating point in all nine samples that reached a trial. In one of them the nodes of
a start-up transient as a first guess did not help either.

12.3 Cost by bench
------------------

The table below gives the CPU time of each command bench before (the clean-clone CI run of
bc653a2, as the review measured it) and after (the clean-clone run of 71b0975, from make
costs). Before, several rows took their runs from other benches and are counted where they ran.

====================  =============  =====================  ====================
Bench                 Runs           CPU s a run, before    CPU s a run, after
====================  =============  =====================  ====================
model                 3 + 5 samples  1,480 to 1,790         410
loop                  3              2,880 to 2,960         1,123
offset                10 samples     615 to 680             189
resonator             3 + 5 samples  140 to 170 own         144
resonator_held        3              530 to 570             70
tails                 3              925 to 990             370
stability             3              (not measured)         6
====================  =============  =====================  ====================

The loop bench's whole-circuit transient took 906, 992 and 886 CPU s at tt, slow_cold and
fast_hot: 359 instances over 585 ns at about 4.4 ms per instance per simulated ns, against
479 instances at about 8.4 ms (2,348 s at tt, bc653a2). The planted faults took 452 and 448 s
(the doubled pair tail, three resonator runs each) and 373 s (Rcor, one model run at tt). The
command benches' runs added up to 12,311 CPU s, and the whole of .ci/run for the modulator's
configuration to 13,939 CPU s (3.87 hours) and 2,095 s of wall time on 8 cores, with the deck
benches (dac, powerdown, no_vddl), the flow, the builds and the unit tests in the difference.
.ci/run stopped after that configuration in this run, so the comparator and DAC
configurations (their own benches, DRC, LVS and faults) are not in these figures.

13 Offset budget
================

The signal at the summer input is about 35 mV peak with DAC1 at 1 mA, so the first plan put
the offset from the summer input to the decision under 1 mV sigma. The loop now meets
sndr_mismatch mainly by tolerance: DAC1 was doubled to 2 mA, which doubles the tank's step and
the signal at the summer input (tank swing 68.7 mV at tt, 92 to 93 mV at slow_cold and
fast_hot in the loop bench), and the comparator's master pairs became ballasted units so that
they average in the extracted netlist. The summer's DAC2 termination doubled to 72 ohm with
it, which keeps k at -0.167 to -0.170.

13.1 Budget by the kit's rule
-----------------------------

The kit draws one emitter-area factor (10% sigma) per npn13G2 instance, whatever its Nx, so a
pair's input-referred sigma is about sqrt(2) x 0.1 x (VT + Ic RE) / sqrt(N) with N separate
instances a side, RE being the unit's own emitter resistance (28.5 ohm for one emitter). The
table below gives each block's share at the summer input and what was measured. Pair B's share
is referred through its gain (about 0.23) over pair A's (1.97), and the comparator's through
pair A's gain. QML reaches the comparator's input at 0.86 of QMI's strength (section 11.10).

=====================  ==================  ===================  ==================================
Block                  Separate instances  Expected sigma at    Measured sigma
                       a side              the summer input
=====================  ==================  ===================  ==================================
Summer pair A          16 (Nx = 2)         0.92 mV              1.05 mV, summer alone, 10 seeds
                                                                (section 11.10, first cut)
Summer pair B          8                   0.15 mV              not measured alone
Comparator QMI, QML    8 ballasted units   0.92 mV (1.8 mV at   1.59 mV at its own input,
                       each                its own input)       10 samples (offset bench)
Whole path             all                 1.31 mV              1.67 mV, 10 samples (offset bench)
=====================  ==================  ===================  ==================================

The ten samples at tt (``signoff sim signoff/bpdsm.toml offset --corner tt --samples 10`` of
commit 20c2cc1, comparator and DAC extracted, summer schematic) read the offsets below in mV.
Sample 6 (3.16 mV) and sample 2 (-2.70 mV) set the sigma. A 10-sample estimate of sigma spreads
about 22%, so the measured 1.67 mV lies 1.2 of that spread above the expected 1.31 mV. The
row offset_sigma (1 mV) stays listed in signoff/pending.

==========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Sample      1        2        3        4        5        6        7        8        9        10
==========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Summer      0.49     -2.70    -0.22    0.17     -0.94    3.16     0.17     2.27     1.76     1.02
Bare        -1.32    -1.57    3.46     -0.74    -0.47    -1.46    -1.35    0.40     1.40     -0.45
==========  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

13.2 Offset bench
-----------------

The offset bench holds each path at its flip point with a servo in one transient. A test
current into the summer input, through both Rcor of coupling_hpf with the tank side on the
coil's series loss, sets the summer input, which is read back at every sampling edge. The bare
comparator is driven through 188 ohm at the summer output's level. A behavioural integrator in
the testbench turns each decision into a step of the input, 0.5 mV a clock from 32 ns and
0.25 mV from about 60 ns, so the input runs a limit cycle across the comparator's hysteresis.
The mean input over the whole cycles in the 50 clocks from 66 ns is the offset, the middle of
the hysteresis, within about half a step. The reading fails when fewer than two whole cycles
fall in the window or when the first and last cycles differ by more than 0.2 mV. The DACs stay
in reset on their next stages (DAC1 on the tank side, DAC2 on the summer's termination). The
clock is DC-coupled at the pins' bias level and held low until 30 ns, so the start costs few
time steps. Without mismatch the bench reads 0.02, -0.002 and 0.015 mV through the summer at
tt, slow_cold and fast_hot.

13.3 SNDR in the mismatch samples
---------------------------------

The model bench over the five samples at tt (``signoff sim signoff/bpdsm.toml model --corner tt
--samples 5`` of commit 20c2cc1) read 49.43, 46.30, 48.75, 48.28 and 48.32 dB, with offsets of
0.49, -2.70, -0.22, 0.17 and -0.94 mV and Q of 204.8, 193.6, 178.3, 156.8 and 228.3. The row
sndr_mismatch is met, with 0.30 dB to spare in sample 2.

The loop must hold 46 dB at 2.6 times the expected sigma, the worst of five draws 95% of the
time, at the lowest sample Q. ``make model-offset MODEL_ARGS="--json FILE"`` with the
parameters of sample 4 (Q 156.8, k -0.167, offset swept) gave the worst of 12 tones below,
with the offset in the model's sense (the summer input that the decision adds).
2.6 times 1.31 mV is 3.4 mV, where the loop holds 46.26 dB (negative) and 46.53 dB (positive).
At 2.6 times the measured 1.67 mV (4.3 mV) it would read between the 4 mV and 5 mV figures,
about 45.6 dB on the negative side.

==============  =====  =====  =====  =====  =====  =====  =====  =====
Offset (mV)     -5.0   -4.0   -3.5   -3.0   -2.5   -2.0   -1.0   0.0
SNDR (dB)       43.17  46.09  46.26  47.99  46.97  47.59  48.72  48.24
Offset (mV)     1.0    2.0    2.5    3.0    3.5    4.0    5.0
SNDR (dB)       48.90  48.55  47.65  48.18  46.53  46.50  44.32
==============  =====  =====  =====  =====  =====  =====  =====  =====
