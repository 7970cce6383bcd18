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

## Results

The figures below are from the first transistor cut, simulated as xschem schematics with
estimated wire loads (no layout yet). Each names the bench of `signoff/bpdsm.toml` that made it.

RESULTS_TABLE

Rows not met or not built yet are listed, with their best figure, in `signoff/pending`, which
CI prints.

## Tools

The project needs ngspice 45, xschem, Icarus Verilog, GNU make, Python 3 with numpy, scipy,
matplotlib and pytest, the SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of
the chip machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make sim      # whole circuit at typical, plots of the wake-up and the output spectrum in doc/plots
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make check` is the test command that CI runs (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf-cell schematics (xschem) |
| spice/ | the core, hand-written SPICE |
| rtl/ | wake_seq, the wake-up sequencer (SystemVerilog) |
| benches/ | ngspice decks, command benches and the shared testbench parts |
| bpdsm/ | measurement code, trim search, behavioural loop model, plots |
| tests/ | unit tests; tests/faults holds the planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design notes, plots |
