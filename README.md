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
| en | input | vddl | enable, asynchronous; held low while vddl rises |
| ctrim[3:0], gtrim[2:0] | input | vddl | static trims of the tank capacitance and the negative-resistance tail |
| valid | output | vddl | output data valid |

The coupling limits set the wake-up: in power-down the pins rise to vdda, and after enable they
must reach their bias before valid.

## Results

The figures below are from a clean-clone run of `.ci/run` at commit 71b0975 (empty HOME, 8
cores) of the benches in `signoff/bpdsm.toml`, with the comparator and the DAC simulated as
extracted from their layouts and every other block as its xschem schematic with estimated wire
loads. The model rows run the behavioural loop on parameters that the model bench measured at
the same corner. In that run the loop bench at fast_hot read -8.41 dBFS, because the Icarus
co-simulation of wake_seq lost the res_on change (design notes, section 10.8). The loop now
co-simulates a Verilated wake_seq, and its fast_hot figures in the table come from
`signoff sim signoff/bpdsm.toml loop --corner fast_hot` at commit c5a256a, which was not
run as a whole check before the stop. The datasheet (doc/datasheet.rst) gives the parameters
and the plots.

| Row | tt | slow_cold | fast_hot | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| sndr | 49.62 dB | 48.43 dB | 49.56 dB | at least 46 | model | model |
| sndr_mismatch | 46.30 dB (worst of 5) | | | at least 46 | model | model, 5 samples |
| sndr_stretch, not reached | 49.62 dB | 48.43 dB | 49.56 dB | 50, stretch | model | model |
| stable_rc20 | 1 | 1 | 1 | 1 | model | model |
| sndr_rc20 (own row) | 49.02 dB | | | at least 46 | model | model |
| sndr_held (own row) | 48.16 dB | 47.35 dB | 47.68 dB | at least 46 | model | model |
| function (tone at -6 dBFS) | -5.66 dBFS | -5.64 dBFS | -5.89 dBFS | -7.5 to -4.5 | transistors | loop |
| wakeup_valid | 139.1 ns | 139.1 ns | 139.1 ns | at most 200 | transistors | loop |
| model_agreement | 0.04 dB | 0.06 dB | 0.14 dB | at most 1 | model and transistors | loop |
| npn_vce | 1.19 V | 1.21 V | 1.24 V | at most 1.5 | transistors | loop |
| lv_stress | 1.20 V | 1.08 V | 1.32 V | at most 1.32 | transistors | loop |
| active_power | 47.6 mW | | | at most 60 | transistors | loop |
| loop_instances (own row) | 359 | 359 | 359 | at most 600 | netlist | loop |
| resonator_peak | 249.29 MHz | 249.06 MHz | 249.81 MHz | 248.75 to 251.25 | transistors | resonator |
| resonator_q | 285.6 | 164.2 | 160.3 | 80 to 400 | transistors | resonator |
| resonator_quiet | 0.0051 | 0.0001 | 0.0001 | at most 0.5 | transistors | resonator |
| resonator_held_q (worst crossing) | 306.6 | 246.2 | 96.0 | 80 to 400 | transistors | resonator_held |
| resonator_held_peak | -0.361% | -0.378% | -0.159% | within 0.5% | transistors | resonator_held |
| dac_settling | 155.9 ps | 184.3 ps | 133.3 ps | at most 300 | extracted DAC | dac |
| hold_margin | 43.3 ps | 46.4 ps | 37.7 ps | at least 20 | extracted DAC | dac |
| tail_ptat | 1.78% | 3.62% | 2.36% | at most 5 | transistors | tails |
| npn_forward_bc | 0.215 V | 0.178 V | 0.236 V | at most 0.3 | transistors | tails |
| bias_loop_stability | 65.0 deg | 69.8 deg | 58.7 deg | at least 45 | transistors | stability |
| input_common_mode_crossed | | 24.5 mV | -18.4 mV | within 50 | transistors | stability |
| powerdown_current | | | 0.17 uA | at most 2 | transistors | powerdown |
| no_vddl_current | | | 0.18 uA | at most 2 | transistors | no_vddl |
| offset_sigma, unmet | 1.67 mV | | | at most 1 | extracted comparator and DAC | offset, 10 samples |
| sequencer failures, unknown outputs | 0, 0 | | | 0 | RTL in Icarus | sequencer |
| setup and hold slack, derate | 5.035 ns, 0.147 ns, 5% | | | at least 0, 0, 5 | routed wake_seq | flow |
| route violations | 0 | | | 0 | routed wake_seq | flow |

The resonator mismatch rows are met in all five samples at tt (Q 156.8 to 228.3, peaks 249.29
to 249.36 MHz, ring ratio at most 0.0014). The model's input noise and the clock receiver's
jitter are estimates from .noise. In that run the modulator's configuration took 2,095 s on
8 cores and 3.87 CPU hours (rows 1,672 s, planted faults 389 s), and .ci/run stopped there, so
the comparator and DAC configurations did not run in it. Each ended SIGNOFF PASS in its own
`signoff run` (design notes, sections 6.3 and 7.5). Every row not met is listed, with its best
figure, in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout with its Python module, Icarus Verilog,
Verilator (wake_seq in the loop's co-simulation, built by ngspice's vlnggen),
OpenROAD with Yosys and the OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with
the packages in requirements.txt (numpy, scipy, matplotlib, pytest and klayout, which `make sim`
and `make check` install with pip), the SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of the chip machine (`signoff help`). Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make sim              # whole circuit at typical (loop bench), wake-up and spectrum plots in doc/plots
make datasheet-plots  # the datasheet's plots from the tt runs of the last make check
make datasheet-runs   # the four benches behind those plots at tt alone (then PLOT_SPEC=build/signoff/plots/spec)
make pictures         # PNG pictures of the drawn cells in layout/
make sequencer flow   # wake_seq's Icarus benches, and its OpenROAD flow
make latchup          # distance from every part of N+ Activ to a substrate tie in the drawn cells
make check            # unit tests, make latchup, then signoff run on every configuration in signoff/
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
| bpdsm/ | measurement code (waveforms, and the latch-up distance of the layouts), trim search, behavioural loop model, plots |
| tests/ | unit tests; tests/faults holds the planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
