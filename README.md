# bpdsm

bpdsm is a hard macro for SG13G2 radio receivers: a second-order continuous-time bandpass
delta-sigma modulator that digitizes a 250 MHz IF at 1 GS/s, aimed at 46 dB SNDR in 4 MHz, with
a power-down state and a sequenced wake-up. One Gm-LC resonator, a two-stage CML comparator and
two return-to-zero current DACs close the loop. The lossy tank coil (Q = 5) leaves a low-pass
term in the tank response, and a coupling high-pass with Rcor·Ccor = L/Rs between the tank and
the summer cancels it for both the input and the DAC1 path.

```
              +--------------------- DAC1 (RZ, 2 mA) <-------------------+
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

The figures below are from the clean-clone CI run (`.ci/run`, commit 9289f19, empty HOME) of
the benches in `signoff/bpdsm.toml`, with the comparator and the DAC simulated as extracted from
their layouts and every other block as its xschem schematic with estimated wire loads. The model
rows run the behavioural loop on parameters that the model bench measured at the same corner.
The datasheet (doc/datasheet.rst) gives the parameters and the plots.

| Row | tt | slow_cold | fast_hot | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| sndr | 48.58 dB | 47.35 dB | 48.54 dB | at least 46 | model | model |
| sndr_mismatch, unmet | 37.79 dB (worst of 5) | | | at least 46 | model | model, 5 samples |
| sndr_stretch, not reached | 48.58 dB | 47.35 dB | 48.54 dB | 50, stretch | model | model |
| stable_rc20 | 1 | 1 | 1 | 1 | model | model |
| sndr_held (own row) | 47.15 dB | 46.15 dB | 47.15 dB | at least 46 | model | model |
| function (tone at -6 dBFS) | -5.39 dBFS | -5.38 dBFS | -5.84 dBFS | -7.5 to -4.5 | transistors | loop |
| wakeup_valid | 131.1 ns | 131.1 ns | 131.1 ns | at most 200 | transistors | loop |
| model_agreement | 0.18 dB | 0.14 dB | 0.13 dB | at most 1 | model and transistors | loop |
| npn_vce | 1.19 V | 1.20 V | 1.25 V | at most 1.5 | transistors | loop |
| lv_stress | 1.20 V | 1.08 V | 1.32 V | at most 1.32 | transistors | loop |
| active_power | 45.2 mW | | | at most 60 | transistors | loop |
| resonator_peak | 249.29 MHz | 249.06 MHz | 249.81 MHz | 248.75 to 251.25 | transistors | resonator |
| resonator_q | 285.6 | 164.2 | 160.3 | 80 to 400 | transistors | resonator |
| resonator_quiet | 0.0036 | 0.0001 | 0.0001 | at most 0.5 | transistors | resonator |
| resonator_held_q (worst crossing) | 306.6 | 246.2 | 96.0 | 80 to 400 | transistors | resonator_held |
| resonator_held_peak | -0.361% | -0.378% | -0.159% | within 0.5% | transistors | resonator_held |
| dac_settling | 167.6 ps | 196.0 ps | 143.7 ps | at most 300 | extracted DAC | dac |
| hold_margin | 39.9 ps | 42.9 ps | 34.6 ps | at least 20 | extracted DAC | dac |
| tail_ptat | 2.15% | 3.49% | 2.94% | at most 5 | transistors | tails |
| npn_forward_bc | 0.23 V | 0.19 V | 0.25 V | at most 0.3 | transistors | tails |
| bias_loop_stability | 65.2 deg | 68.6 deg | 59.1 deg | at least 45 | transistors | stability |
| powerdown_current | | | 0.17 uA | at most 2 | transistors | powerdown |
| no_vddl_current | | | 0.17 uA | at most 2 | transistors | no_vddl |
| offset_sigma, unmet | 3.60 mV | | | at most 1 | extracted comparator and DAC | offset, 10 samples |
| sequencer failures, unknown outputs | 0, 0 | | | 0 | RTL in Icarus | sequencer |
| setup and hold slack, derate | 5.013 ns, 0.151 ns, 5% | | | at least 0, 0, 5 | routed wake_seq | flow |
| route violations | 0 | | | 0 | routed wake_seq | flow |

The resonator mismatch rows are met in all five samples at tt (Q 150.7 to 270.1, peaks 249.27 to
249.39 MHz, ring ratio at most 0.044). The model's input noise and the clock receiver's jitter
are estimates from .noise. The loop bench's whole-circuit transient takes about 25 CPU minutes a
corner. The whole CI run took 62 minutes on 8 cores: 43 minutes for the spec group and 16 for
the four planted faults. Benches of one check share ngspice runs of the same deck (design
notes, section 12), which cut the run from 102 minutes at 91a06c8. Every row not met is listed,
with its best figure, in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout with its Python module, Icarus Verilog,
OpenROAD with Yosys and the OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with
the packages in requirements.txt (numpy, scipy, matplotlib and pytest, which `make sim` and
`make check` install with pip), the SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of the chip machine (`signoff help`). Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make sim              # whole circuit at typical (loop bench), wake-up and spectrum plots in doc/plots
make datasheet-plots  # the datasheet's plots from the tt runs of the last make check
make datasheet-runs   # the four benches behind those plots at tt alone (then PLOT_SPEC=build/signoff/plots/spec)
make pictures         # PNG pictures of the drawn cells in layout/
make sequencer flow   # wake_seq's Icarus benches, and its OpenROAD flow
make check            # unit tests, then signoff run on every configuration in signoff/
make costs            # CPU time of the command benches' ngspice runs in the last check
make model-q80 model-offset model-delay   # model sweeps, design values or MODEL_ARGS
make model-plots MODEL_JSON=FILE          # model spectrum and SNDR against level in doc/plots
```

`make sim` says what it runs and draws its plots whatever the rows say. `make check` is the test command that CI runs (`.ci/run`). The model targets take
`--json FILE` and `name=value` pairs in MODEL_ARGS (for example `MODEL_ARGS="q=135 offset=2e-3"`),
and their tables are recorded in the design notes, section 9. The model bench writes the
parameters it measured at its corner to `parameters.json` in its run folder.

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | leaf-cell schematics (xschem) |
| spice/ | the core, hand-written SPICE |
| layout/ | Magic Tcl scripts of the drawn cells (comparator, dac), their pictures and the picture script |
| rtl/ | wake_seq, the wake-up sequencer (SystemVerilog) |
| flow/ | OpenROAD flow settings, constraints and timing script of wake_seq |
| benches/ | ngspice decks, command benches and the shared testbench parts |
| bpdsm/ | measurement code, trim search, behavioural loop model, plots |
| tests/ | unit tests; tests/faults holds the planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
