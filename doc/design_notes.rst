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

2 Open points
=============

The level shifter's sg13_lv input inverter is kicked about 3 mV above 1.32 V by its own Miller
capacitance on fast input edges at vddl = 1.32 V, with 150 fF already added on its output.
The gtrim step is 2.0 to 2.1% of the pair's conductance, against at most 2%, to keep the span at
+-7%. Q at tt lands at 202 (code 3), and code 4 gives about 1850, so Q = 250 cannot be hit
exactly with this step.
