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
     - An AC sweep reads the same impedance magnitude for +G and -G, and a large kick decays to the limit cycle,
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
     - row sndr_mismatch over five seeds (model bench) and own row offset_sigma over ten
       (offset bench). Both exist and are missed, listed in signoff/pending with three
       recorded attempts (design notes, sections 11.9 to 11.12).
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

4 Review of the first transistor cut
====================================

The first cut was reviewed by reading its netlists, benches and measurement code and by running
its decks and block benches at the three corners and at the crossings of temperature and
supply. The findings below name the test or run that covers each and whether it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Codes found at 27 C and 2.5 V, held, let the tank oscillate at -40 C and 2.75 V at every
       process corner: the pair's tail rose 4.8% over supply and temperature moved the net
       conductance by 3.7% of the loss.
     - blocking
     - Pair tail and reference cascoded with a separately biased cascode line, supply slope of
       the bias line corrected, temperature slope left to cancel the loss's.
     - resonator_held bench with rows resonator_held_q, resonator_held_quiet and
       resonator_held_peak at every corner. Exists.
   * - R2
     - The held peak drifted -0.20% to +0.15% over temperature on top of up to 0.49% of
       quantization.
     - serious
     - Bank kept at 4 bits, second ctrim pass at the final gtrim; the drift left is recorded.
     - resonator_held prints the worst held peak error (row resonator_held_peak). Exists; the
       drift is still larger than the budget leaves (design notes, section 5.5).
   * - R3
     - The whole loop stopped at slow_cold and fast_hot with NaN in the self-heating node of a
       clock follower that cut off on every falling edge.
     - blocking
     - Followers at 0.7 mA that stay on; loop at reltol 1e-4.
     - loop bench at all three corners (rows function, wakeup_valid, npn_vce, lv_stress).
       Exists.
   * - R4
     - The 0.5 um tails of clock_rx and the comparator ran 25% to 32% high at fast_hot, and
       clock_rx stage 3 and the slave hold pair saturated.
     - serious
     - Long-channel mirrors of one unit in every block; smaller swings where a stage's base
       sits at vdda.
     - tails bench with rows tail_ptat and npn_forward_bc at every corner. Exists.
   * - R5
     - The test tone was set at the source, so the pins received -7.42 dBFS.
     - serious
     - Source scaled by the divider measured at the corner.
     - loop bench fits the pin level and fails beyond 0.1 dB of -6 dBFS; tests/test_loop.py.
       Exists.
   * - R6
     - Stress was read while the resonator pair's base network lagged the supply ramp.
     - serious
     - Stress from t = 0 of the power-up; the pair's bases pulled to vdda in power-down.
     - rows npn_vce and lv_stress from t = 0 at every corner. Exist.
   * - R7
     - The lv inverter of a level shifter was kicked to 1.3228 V at fast_hot.
     - serious
     - lv input stages on a local rail 40 mV below vddl.
     - row lv_stress at fast_hot. Exists.
   * - R8
     - Power-down current was read while the ctrim bank still charged.
     - blocking for its row
     - Bank nodes reset to vss in power-down; the reading is shown static.
     - powerdown bench at fast_hot with row powerdown_static (two windows within 0.1 uA).
       Exists.
   * - R9
     - The settling measure passed a flat current and a non-return-to-zero DAC.
     - serious
     - A flat window fails; each pulse is checked against its height and its zero half.
     - tests/test_measure.py (flat, non-return-to-zero, swapped clock, known answer); dac bench.
       Exist.
   * - R10
     - The stress probes could return 0 with no sg13_lv device and skipped unknown models.
     - serious
     - Probes raise on both; device census per cell checked against the probe walk.
     - tests/test_stress.py and tests/test_loop.py. Exist.
   * - R11
     - Behavioural model errors (jitter cache, tank scale, loop delay, pole, SNDR bins, noise
       entry).
     - blocking for the model rows
     - As stated in the finding: jitter as edge charge, half-current tank drive, any loop
       delay, the whole filter's pole at the measured peak, the signal bins' noise replaced,
       noise at the tank input, fixed tone phases, summer pole and compression added.
     - tests/test_model.py (against an ideal discrete-time loop and the transistor tank swing)
       and the model bench with rows sndr, sndr_mismatch and stable_rc20. Exist.
   * - R12
     - SNDR below 46 dB inside the resonator rows.
     - serious
     - Q raised to the high end that the held drift allows (target Q 200); the direct path
       set to k near -0.17 for the measured 0.54 to 0.56 T loop delay (pair B degeneration).
     - model bench at each corner's trimmed values (row sndr) and held values (own row
       sndr_held); make model-q80 records the Q = 80 case (design notes, section 9.2). Exist.
   * - R13
     - The whole-loop run took 24 minutes a corner.
     - serious for CI
     - Save only what the figures need, fewer pair-A instances, reltol 1e-4.
     - CPU time recorded in the design notes (section 6.5). Exists.
   * - R14
     - input_gm's bias regulator was idle at slow_cold and its common mode moved 0.3 V.
     - serious
     - A regulator with a PTAT and Vbe reference and an error amplifier.
     - stability bench (rows bias_loop_stability, bias_loop_gain, input_common_mode). Exists.
   * - R15
     - DAC2 returned to zero 12 to 15 ps after the latch clock.
     - minor
     - DAC clock delayed by an RC, and the latch clock lead raised in clock_rx.
     - dac bench row hold_margin at every corner. Exists.
   * - R16
     - Aiming gtrim at Q = 250 with 2% steps could leave the window under held drift.
     - blocking
     - Trim aimed by net conductance at Q = 200 from the measured drift; span and steps as
       measured.
     - resonator_held bench; the model bench at the four held crossings of each corner (own
       row sndr_held). Exist.
   * - R17
     - The peak moved with the final gtrim code after ctrim was chosen.
     - serious
     - ctrim chosen again at the final gtrim.
     - resonator bench prints the peak before and after the second pass. Exists.
   * - R18
     - The converting tank was not the trimmed tank, because the bank nodes were still charged
       at valid.
     - serious
     - Bank nodes reset to vss in power-down; enable after a settle check.
     - loop bench prints every bank node at valid and fails on an unsettled power-down. Exists.
   * - R19
     - An sg13_lv stage on vddl cannot avoid edge kicks at vddl = 1.32 V.
     - serious
     - Local rail below vddl.
     - row lv_stress at every corner. Exists.
   * - R20
     - The stability row passed a regulator whose loop gain never reached 0 dB.
     - serious
     - No figure for such a loop; own rows for loop gain and common mode.
     - stability bench at every corner. Exists.

5 Review of the drawn comparator and DAC
========================================

The second cut, with the comparator and DAC drawn and extracted, was reviewed on a clean-clone
CI run of bc653a2 by reading its netlists, layouts, benches, measurement code and run folders,
and by short runs of the kit's npn13G2 mismatch and of the comparator with and without its
extracted couplings. The findings below name the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R21
     - Benches took each other's ngspice runs through a run store (build/memo), so rows were
       judged on runs of other benches and a planted fault's rows reused unchanged decks.
     - blocking
     - The store and the deck key are removed. Every bench simulates what it prints, and the
       offset bench runs its own bisection.
     - tests/test_spice.py holds no store test and bpdsm/spice.py has no store. Every ngspice
       run notes its CPU time in its own folder (cpu.txt), which make costs reads. Exists.
   * - R22
     - stable() passed a loop that had lost control (DAC1 pulse at 0.8 T, tank at 1.29 V).
     - serious
     - A stable loop must also keep its tank envelope under 10 DAC1 steps.
     - tests/test_model.py test_stable_bounds_the_tank_envelope (0.8 T unstable, design values
       and a doubled DAC stable). Exists.
   * - R23
     - The SNDR with Rcor and Ccor moved by 20% was not reported.
     - serious
     - The model bench prints the SNDR of the four cases and their worst, sndr_rc20_db.
     - own row sndr_rc20 (at least 46 dB, tt) and test_rc_variant_sndr_reports_each_case_and_the_worst.
       The Rcor fault now aims at this row, one model run at tt. Exists.
   * - R24
     - The offset budget could not reach 1 mV as planned: the kit draws one area factor per
       npn13G2 instance, and the extractor merges parallel units.
     - blocking
     - DAC1 doubled to 2 mA (the same offset costs less SNDR), the comparator's master pairs as
       eight ballasted units a side, the direct path's termination doubled to keep k.
     - offset_sigma over 10 samples and sndr_mismatch over 5, with the comparator extracted;
       the budget table and the model sweep at 2.6 times the expected sigma in the design
       notes. See the design notes for the state of each row.
   * - R25
     - The comparator's dout tracks ran unshielded beside ts and each other, which took the
       decision delay from 45.7 ps to 98.9 ps.
     - serious
     - Comparator redrawn with dout shielded by vss and ts and tm kept away.
     - comparator.toml (decision_delay at three corners); dac bench at slow_cold.
   * - R26
     - The offset and DAC-block benches drove blocks from ideal sources and loads.
     - serious
     - The offset bench drives the summer through Rcor of coupling_hpf and the bare comparator
       through 188 ohm, with each DAC on its next stage. The DAC-block bench takes its clocks
       from clock_rx and its line from the bias block.
     - offset bench and dac_block bench at every corner. Exist.
   * - R27
     - measure.ring_ratio read the tank's DC offset as ringing.
     - serious
     - Each window's mean is removed.
     - tests/test_measure.py test_ring_ratio_ignores_a_dc_offset (0.5 mV either sign). Exists.
   * - R28
     - The datasheet's trim section and the plots' view did not match the code and the run.
     - minor
     - Section 5 rewritten from trim.py and the run; each plot takes its view from the deck
       that made it.
     - tests/test_plots.py (view of a deck); read against the run. Exists.
   * - R29
     - The check cost 10.8 CPU hours.
     - blocking
     - Offset by bisection, shorter DAC timing runs, one DAC run in the loop bench, held ring
       ratios from the AC Q, fewer extracted MOS.
     - .ci/run prints its CPU hours, wall time and load; make costs prints every command
       bench's CPU time; the cost table in the design notes. Exists.
   * - R30
     - input_gm's input common mode followed the resistor corner (-74.1 mV at ff MOS with wcs
       passives, 85 C, 2.75 V).
     - minor
     - The reference's PTAT part comes from a Widlar cell on the PTAT line, so every term is a
       ratio of like resistors.
     - stability bench rows input_common_mode_crossed and bias_loop_stability_crossed at
       fast_hot and slow_cold with the opposite passives. Exist.
   * - R31
     - With 0 V DC clock sources a 20 ns ramp took the clock pair to 1.91 V; en high as vddl
       rose left wake_seq arbitrary.
     - minor
     - Datasheet and README conditions.
     - One loop run, 100 ns ramp; no standing test.

6 Review of the closing plan
============================

The offset and CPU budgets of the plan and their work orders went to one more reviewer with the
requirements, the limits and the CI run of bc653a2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - An offset of 0.8 mV by added npn13G2 units alone would take the loop deck to about 650
       instances and past 4 CPU hours.
     - blocking
     - Instance budget of 600 for the loop deck; sndr_mismatch met mainly by tolerance (DAC1
       step) with few added units; the Rcor fault on an own model row at tt.
     - own row loop_instances (at most 600); .ci/run prints CPU hours, wall time and load.
       Exist.
   * - P2
     - Drawing the summer would merge pair A into one draw a side.
     - blocking
     - Every pair A unit keeps its own emitter node when the summer is drawn.
     - The summer is still a schematic; the check comes with its layout.
   * - P3
     - Drawn unit arrays multiply the simulated instances (Magic extracts every finger).
     - serious
     - Tails and mirrors of the redrawn comparator and DAC as few, wide fingers.
     - loop_instances row and the census that the loop bench prints. Exists.
   * - P4
     - At 0.8 mV expected sigma the fixed draws still decide the rows.
     - serious
     - The loop must hold 46 dB at 2.6 times the expected sigma at the lowest sample Q.
     - the recorded model sweep (make model-offset) in the design notes.
   * - P5
     - The CPU figure was thought to depend on the machine's load.
     - minor
     - Costs measured on an idle machine with the load average printed, and recorded per run.
     - .ci/run's closing lines; the loop bench's cpu_s. Exist.
