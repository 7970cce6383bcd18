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

The figures below are from `signoff sim` runs of the benches in `signoff/bpdsm.toml`, one bench
at a time on this machine, with the comparator and the DAC simulated as extracted from their
layouts and every other block as its xschem schematic with estimated wire loads. The run that
made each figure is named by its bench. The loop, resonator, held, tails, dac and stability
figures are from the three locked corners (tt, slow_cold, fast_hot).

The rows of the specification and the project's own rows read as follows.

| Row | tt | slow_cold | fast_hot | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| function (tone at -6 dBFS) | -5.65 dBFS | -5.42 dBFS | -5.89 dBFS | -7.5 to -4.5 | extracted comparator and DAC | loop |
| wakeup_valid | 131.1 ns | 131.1 ns | 131.1 ns | at most 200 | as above | loop |
| model_agreement | 0.11 dB | 0.28 dB | 0.10 dB | at most 1 | model and transistors | loop |
| npn_vce | 1.19 V | 1.20 V | 1.25 V | at most 1.5 | as above | loop |
| lv_stress | 1.20 V | 1.08 V | 1.32 V | at most 1.32 | as above | loop |
| active_power | 45.0 mW | | | at most 60 | as above | loop |
| resonator_peak | 249.35 MHz | 249.06 MHz | 249.81 MHz | 248.75 to 251.25 | schematic | loop (its trim search) |
| resonator_q | 139.8 | 164.2 | 160.3 | 80 to 400 | schematic | loop (its trim search) |
| resonator_quiet | 0.0000 | 0.0001 | 0.0001 | at most 0.5 | schematic | resonator |
| resonator_held_q (worst crossing) | 97.5 | 94.0 | 100.2 | 80 to 400 | schematic | resonator_held |
| resonator_held_peak | -0.34% | -0.36% | -0.16% | within 0.5% | schematic | resonator_held |
| dac_settling | 161.5 ps | 189.2 ps | 138.3 ps | at most 300 | extracted DAC | dac |
| hold_margin | 35.4 ps | 40.0 ps | 30.3 ps | at least 20 | extracted DAC | dac |
| tail_ptat | 2.15% | 3.47% | 2.94% | at most 5 | schematic | tails |
| npn_forward_bc | 0.23 V | 0.19 V | 0.28 V | at most 0.3 | schematic | tails |
| bias_loop_stability | 65.3 deg | 68.8 deg | 59.2 deg | at least 45 | schematic | stability |
| powerdown_current | | | 0.14 uA | at most 2 | schematic | powerdown |
| no_vddl_current | | | 0.18 uA | at most 2 | schematic | no_vddl |
| offset_sigma, unmet | 3.65 mV | | | at most 1 | extracted comparator and DAC | offset, 10 samples |

The loop figures come from one run of the loop bench at each corner (trim search, full scale,
then the whole circuit from power-up with the sequencer, about 21 CPU minutes for the
whole-circuit transient at each corner). The tails figures were run before the comparator and
the DAC were drawn, and the ring ratios and held figures before the resonator got its start-up
kick on the cascode line and its wider base pull-ups (design notes, sections 8.8 and 8.10).
Those two changes moved Q after trim from 148.1, 174.7 and 172.8 to the figures above. The comparator's own offset, quoted untrimmed, is 3.59 mV sigma over the
same 10 samples. A whole `.ci/run` on a clean clone with an empty HOME took 31 minutes on 8 cores (commit 2ca9eb7, whose only unlisted failure was the tails bench on the extracted comparator, since mended). The model figures (sndr, stable_rc20) are not built yet. Every row not met or
not built is listed, with its best figure, in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout with its Python module, Icarus Verilog,
OpenROAD with Yosys and the OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with
numpy, scipy, matplotlib and pytest, the SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command of the chip machine (`signoff help`). Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make sim              # whole circuit at typical (loop bench), wake-up and spectrum plots in doc/plots
make datasheet-plots  # the datasheet's plots from the tt runs of the last make check
make datasheet-runs   # the four benches behind those plots at tt alone (then PLOT_SPEC=build/signoff/plots/spec)
make pictures         # PNG pictures of the drawn cells in layout/
make sequencer flow   # wake_seq's Icarus benches, and its OpenROAD flow
make check            # unit tests, then signoff run on every configuration in signoff/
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
