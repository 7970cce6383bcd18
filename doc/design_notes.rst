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

The level shifter's sg13_lv input inverter is kicked about 3 mV above 1.32 V by its own Miller
capacitance on fast input edges at vddl = 1.32 V, with 150 fF already added on its output.
The gtrim step is 2.0 to 2.1% of the pair's conductance, against at most 2%, to keep the span at
+-7%. Q at tt lands at 202 (code 3), and code 4 gives about 1850, so Q = 250 cannot be hit
exactly with this step.
