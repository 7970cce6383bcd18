# bpdsm

bpdsm is a hard macro for SG13G2 radio receivers: a second-order continuous-time bandpass
delta-sigma modulator that digitizes a 250 MHz IF at 1 GS/s, aimed at 46 dB SNDR in 4 MHz, with
a power-down state and a sequenced wake-up. One Gm-LC resonator, a two-stage CML comparator and
two return-to-zero current DACs close the loop. The lossy tank coil (Q = 5) leaves a low-pass
term in the tank response, and a coupling high-pass with Rcor·Ccor = L/Rs between the tank and
the summer cancels it for both the input and the DAC1 path.

```
              +--------------------- DAC1 (RZ, 1 mA) <-------------------+
              |                                                          |
 inp/inn --> input_gm --> tank (coil, cap bank, -R pair) --> coupling --> summer --> comparator --> dout
                              ctrim[3:0]   gtrim[2:0]         high-pass     ^ pair B       |
                                                                            |             |
                                                     termination <-- DAC2 <-+-------------+
 clkp/clkn --> clock_rx --> comparator and DAC clocks
 ibias --> bias (six PTAT lines, opened in power-down)      en, clk_seq --> wake_seq --> valid
```

## Ports

The macro's pins are listed below. The tank coil (two uncoupled 10 nH halves with 3.14 ohm each,
Q = 5 at 250 MHz) is outside the core, from tankp and tankn to vdda.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdda, vss | supply | 2.25 to 2.75 V | analog supply (also the coil centre tap) and ground |
| vddl | supply | 1.08 to 1.32 V | logic supply |
| inp, inn | input | analog | IF input, biased inside at vdda - 0.85 V, driven through 50 ohm and at most 20 pF of coupling per side |
| clkp, clkn | input | analog | 1 GHz clock, 400 mV peak-to-peak differential, biased inside at vdda - 0.5 V, at most 2 pF of coupling per side |
| ibias | input | analog | PTAT bias current, 50 uA at 27 C, sunk by the macro |
| tankp, tankn | inout | analog | coil ends |
| dout_p, dout_n | output | analog | bitstream, CML levels below vdda |
| clk_seq | input | vddl | 125 MHz sequencer clock |
| en | input | vddl | enable, asynchronous |
| ctrim[3:0], gtrim[2:0] | input | vddl | static trims of the tank capacitance and the negative-resistance tail |
| valid | output | vddl | output data valid |

The coupling limits set the wake-up: in power-down the pins rise to vdda, and after enable they
must reach their bias before valid.

## Results

The figures below are from the first transistor cut, simulated as xschem schematics with
estimated wire loads (no layout yet). Each names the bench of `signoff/bpdsm.toml` that made it.

The figures below come from `signoff run signoff/bpdsm.toml` as `.ci/run` ran it on a clean
clone of commit cfc26ad (22 minutes on 8 cores), on the xschem schematics with estimated wire
loads (no layout yet), except where the model is named. Unmet rows are marked.

| Row | Figure | Corner | Source | Bench |
|---|---|---|---|---|
| function_tt | -7.02 dBFS (window -7.5 to -4.5) | tt | schematic | loop |
| wakeup_valid | 131 ns (at most 200) | tt | schematic | loop |
| active_power | 46.3 mW (at most 60) | tt | schematic | loop |
| tank swing | 35 mV differential peak (budget 50) | tt | schematic | loop |
| lv_stress | 1.20 V (at most 1.32) | tt | schematic | loop |
| npn_vce | 1.77 V, unmet (at most 1.5), during the bench's supply ramp | tt | schematic | loop |
| model_agreement | 1.31 dB, unmet (at most 1) | tt | model and schematic | loop |
| function, slow and fast | no figure: the run stops with "timestep too small" | slow_cold, fast_hot | schematic | loop |
| resonator_peak | 249.32, 249.07, 249.77 MHz (248.75 to 251.25) | tt, slow_cold, fast_hot | schematic | resonator |
| resonator_q | 202, 169, 329 (80 to 400) | tt, slow_cold, fast_hot | schematic | resonator |
| resonator_quiet | 0.0004, 0.0001, 0.0071 (at most 0.5) | tt, slow_cold, fast_hot | schematic | resonator |
| dac_settling | 109, 129, 92 ps (at most 300) | tt, slow_cold, fast_hot | schematic | dac |
| powerdown_current | 93.7 uA, unmet (at most 2), read while the trim bank still charges | fast_hot | schematic | powerdown |
| sndr | 49.7 dB worst of 12 tones, with design values | nominal | model | `bpdsm.model.worst_sndr`, not yet a bench |

The loop figures at tt are from one run with ctrim 7 and gtrim 3, full scale 0.221 V
(Idac 0.498 mA times Reff 443.5 ohm). The plots in doc/plots come from an earlier
`signoff sim` run of the loop bench at tt on the same sources, which gave the same figures.
Both planted-fault entries (the doubled pair tail, against resonator_q and resonator_quiet)
were caught in that CI run.

Rows not met or not built yet are listed, with their best figure, in `signoff/pending`, which
CI prints.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout with its Python module, Icarus Verilog,
GNU make, Python 3 with numpy, scipy, matplotlib and pytest, the SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command of the chip machine (`signoff help`). Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Use

```
make sim        # whole circuit at typical (loop bench, 15 to 20 minutes), plots in doc/plots
make pictures   # PNG pictures of the drawn cells in layout/
make check      # unit tests, then signoff run on every configuration in signoff/
```

`make sim` says what it runs, prints every row of the loop bench and draws the plots whatever
the rows say. It fails only when the bench measured nothing. `make check` is the test command
that CI runs (`.ci/run`).

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | leaf-cell schematics (xschem) |
| spice/ | the core, hand-written SPICE |
| layout/ | Magic Tcl scripts of the drawn cells (comparator, dac), their pictures and the picture script |
| rtl/ | wake_seq, the wake-up sequencer (SystemVerilog) |
| benches/ | ngspice decks, command benches and the shared testbench parts |
| bpdsm/ | measurement code, trim search, behavioural loop model, plots |
| tests/ | unit tests; tests/faults holds the planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design review, design notes, plots |
