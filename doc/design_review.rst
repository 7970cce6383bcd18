=========================================
bpdsm design review of the plan
=========================================

1 Result
========

The plan was reviewed twice before circuit work, by reviewers who had only the specification and
the plan and who worked concrete cases by hand. Every case below changed the plan or the benches,
and no limit was eased. The table gives the failing case, its severity, the fix, and the test or
run that covers it, with its state in the first transistor cut. A test marked "pending" is listed
in signoff/pending until it exists.

2 First review
==============

The first review found the following cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - Full scale counted DAC1 as 0.5 mA average and Reff as 800 ohm, mixing per-side and
       differential units, so the -6 dBFS tone was really full scale.
     - blocking
     - Idac and Reff both measured in (ip - in).
     - tests/test_measure.py full-scale test (known answer and the 2x case); loop bench, row
       function_tt. Both exist.
   * - F2
     - 20.3 pF peaks at 245 MHz with a Q = 5 coil, and the 4-bit bank could not reach the band
       at slow_cold.
     - blocking
     - 19.5 pF in total at mid code, parasitics included; 1.65% steps, span of +-12.4%.
     - resonator bench at all three corners prints the chosen ctrim code and the peak of every
       code. Exists.
   * - F3
     - The tail trim moved the pair's conductance by +-2.3% while rsil and the emitter
       resistance moved it by -9% to +12% across corners.
     - blocking
     - Conductance set mostly by 1/gm of a PTAT tail; trim of at most 2% a step over at least
       +-7%, nominal at mid code.
     - resonator bench prints Q for every gtrim code at every corner. Exists.
   * - F4
     - An AC sweep reads the same |Z| for +G and -G, and a large kick decays to the limit cycle,
       so an oscillating tank could pass.
     - serious
     - Q signed from the impedance phase at the peak; ring-down from a 15 mV kick set by .ic;
       a missing kick fails.
     - tests/test_measure.py (signed Q, missing kick); planted faults that push the pair past
       the boundary must fail resonator_q and resonator_quiet. Both exist.
   * - F5
     - npn13G2 VCE above 1.5 V in summer pair A at slow_cold, and collectors at vdda over
       grounded emitters in power-down.
     - blocking
     - Summer bias at vdda - 0.4 V; bias voltages pulled towards vdda in power-down.
     - loop bench rows npn_vce and lv_stress over every device from power-down through
       conversion, at every corner. Exists.
   * - F6
     - The PTAT mirror kept driving its lines in power-down, about 1.3 mA at fast_hot.
     - blocking
     - Every line opened by a series switch at its source; the ibias diode stays connected;
       ibias fed from its own supply.
     - powerdown bench at fast_hot, printing the branch currents and the ibias pin voltage.
       Exists.
   * - F7
     - The tank swing was budgeted at +-0.2 V per side, 16 times the real swing.
     - serious
     - Swing budget 50 mV differential; pair linear to better than 1% there.
     - loop bench prints the peak tank swing (exists); conductance drop at 50 mV in the
       resonator bench is pending.
   * - F8
     - The SNDR budget was about 10 dB optimistic for a 1-bit loop of this order.
     - serious
     - SNDR budget from the 1-bit model; trim aims at Q = 250 with the smallest peak error;
       loop delay held within +-30 ps.
     - model bench with at least 12 tones at every corner: pending.
   * - F9
     - About 5 mV sigma of offset from the summer input to the decision against a 35 mV
       signal.
     - serious
     - At most 1 mV sigma; pair A of separate instances; the model takes the measured offset.
     - row sndr_mismatch over five seeds: pending with the model bench.
   * - F10
     - With vddl absent both level-shifter outputs rise and enables may turn on.
     - minor
     - Polarity chosen so that both cross-coupled nodes high means off.
     - deck with vddl held at 0 while vdda ramps at fast_hot: pending.
   * - F11
     - The bias current was undercounted.
     - minor
     - Bias budget 1.6 mA, total 48 mW.
     - loop bench power_mw at typical. Exists.

3 Second review
===============

The second review raised four more cases, each checked against the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - With the bases on the tank, the negative-resistance pair is either corner-dependent
       (degeneration) or compresses about 12% at 50 mV.
     - serious
     - Bases driven from the tank through a capacitive divider, so that 1/gm sets the
       conductance at a few mA of tail.
     - resonator bench (Q per code at every corner) exists; Q at 50 mV and the compression in
       the model are pending.
   * - S2
     - Collector currents enter through the coil, outside the macro's vdda pin, so power-down
       and power figures could miss them.
     - serious
     - The testbench's vdda source feeds the coil centre tap too, and both benches measure that
       source; only ibias has its own supply.
     - powerdown and loop benches. Exist.
   * - S3
     - Retrimming at every corner hides a tank that oscillates when the temperature moves under
       a fixed trim.
     - serious
     - Codes found at 27 C and nominal supply are to be held at the temperature and supply
       limits.
     - held-trim resonator run: pending.
   * - S4
     - The input coupling capacitor is unspecified; a large one leaves the input pair saturated
       at valid.
     - serious
     - At most 20 pF per side; the testbench uses 20 pF and starts from power-down.
     - loop bench (20 pF, from power-down). Exists.
