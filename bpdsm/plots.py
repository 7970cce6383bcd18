# =============================================================================
# plots.py      datasheet plots from bench runs
# =============================================================================
"""python3 -m bpdsm.plots loop|resonator|dac RUN_FOLDER OUT_FOLDER"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import loop, measure, spice, trim  # noqa: E402


def view(deck_path):
    """How a deck's cells were simulated: the extracted cells that it places, or schematic.

    Extracted cells are those that the sign-off's netlist marks "extracted by Magic".
    """
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise SystemExit(f"{deck_path}: no deck to read the view from")
    text = deck_path.read_text(errors="replace")
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_file():
            text += "\n" + Path(words[1]).read_text(errors="replace")
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted by Magic", text))
    subckts = spice.parse_subckts(text)
    placed, queue, depth = set(), [], 0
    for line in spice._logical_lines(text):
        keyword = line.split()[0].lower()
        depth += keyword == ".subckt"
        depth -= keyword == ".ends"
        if depth == 0 and keyword.startswith("x"):
            queue.append([w for w in line.split()[1:] if "=" not in w][-1].lower())
    while queue:
        cell = queue.pop()
        if cell in subckts and cell not in placed:
            placed.add(cell)
            queue.extend([w for w in words[1:] if "=" not in w][-1].lower()
                         for words in subckts[cell][1] if words[0].lower().startswith("x"))
    shown = sorted(cell for cell in extracted if cell in placed)
    return f"extracted {' and '.join(shown)}" if shown else "schematic"


def loop_plots(run_folder, out_folder):
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    data = spice.read_wrdata(run_folder / "loop.txt", loop.WAVES)
    t = data["scale"]

    # wake-up
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(t * 1e9, data["valid"])
    axes[0].set_ylabel("valid (V)")
    axes[1].plot(t * 1e9, data["tank"] * 1e3, linewidth=0.5)
    axes[1].set_ylabel("tank (mV diff)")
    axes[2].plot(t * 1e9, data["idda"] * 1e3, linewidth=0.5)
    axes[2].set_ylabel("vdda current (mA)")
    axes[2].set_xlabel("time (ns)")
    shown = view(run_folder / "loop.sp")
    figure.suptitle(f"Power-up, enable at {loop.ENABLE * 1e9:.0f} ns, typical corner ({shown})")
    figure.tight_layout()
    figure.savefig(out_folder / "wakeup_tt.png", dpi=90)

    # output spectrum of the bits after valid
    t_valid = loop.valid_time(t, data["valid"], 1.2)
    edges = measure.crossings(t, data["clk"], rising=True)
    edges = edges[(edges > t_valid) & (edges + 0.75e-9 < t[-1])]
    bits = measure.bits_from_cml(t, data["dout_p"], data["dout_n"], edges + 0.75e-9)
    window = np.blackman(bits.size)
    spectrum = np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2)
    freqs = np.fft.rfftfreq(bits.size, 1e-9)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(freqs / 1e6, 20 * np.log10(spectrum + 1e-12), linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("bitstream (dBFS)")
    axis.set_title(f"Output spectrum, {bits.size} clocks after valid, 251 MHz at -6 dBFS ({shown}, tt)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_folder / "spectrum_tt.png", dpi=90)


def resonator_plot(run_folder, out_folder):
    """|Z| of the tank over the gtrim codes, at the first ctrim code of the search."""
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    sweeps = sorted(run_folder.glob("*/gtrim_[0-7].txt"))
    if len(sweeps) != 8:
        raise SystemExit(f"{run_folder}: {len(sweeps)} gtrim sweeps, expected 8")
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for path in sweeps:
        data = spice.read_wrdata(path, ["re", "im"])
        impedance = np.abs(data["re"] + 1j * data["im"])
        code = path.stem.split("_")[1]
        axis.plot(data["scale"] / 1e6, impedance, linewidth=0.8, label=f"gtrim {code}")
    axis.axvline(trim.TARGET_MHZ, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|Z| differential (ohm)")
    axis.set_yscale("log")
    axis.set_title(f"Tank impedance over the gtrim codes, typical corner ({view(sweeps[0].with_name('gtrim_g0.sp'))})")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_folder / "resonator_gtrim.png", dpi=90)


def dac_plot(run_folder, out_folder):
    """One DAC1 and DAC2 pulse against the clock at the pins."""
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    data = spice.read_wrdata(run_folder / "dac_wave.txt", ["ck", "lat", "dck", "q", "i1", "i2"])
    t = data["scale"]
    falling = measure.crossings(t, data["ck"], rising=False)
    falling = falling[falling > 40e-9]
    if falling.size < 1:
        raise SystemExit(f"{run_folder}: no clock edge after 40 ns")
    window = (t > falling[0] - 0.3e-9) & (t < falling[0] + 1.2e-9)
    shown = (t[window] - falling[0]) * 1e12
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(shown, data["ck"][window], label="clock pins")
    axes[0].plot(shown, data["dck"][window], label="DAC clock")
    axes[0].set_ylabel("V diff")
    axes[0].legend(fontsize=7)
    axes[1].plot(shown, data["i1"][window] * 1e3, label="DAC1")
    axes[1].plot(shown, data["i2"][window] * 1e3, label="DAC2")
    axes[1].set_ylabel("ip - in (mA)")
    axes[1].set_xlabel("time from the falling clock edge at the pins (ps)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"One DAC pulse, typical corner ({view(next(run_folder.glob('*.sp')))})")
    figure.tight_layout()
    figure.savefig(out_folder / "dac_pulse.png", dpi=90)


PLOTS = {"loop": loop_plots, "resonator": resonator_plot, "dac": dac_plot}


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(__doc__)
    Path(sys.argv[3]).mkdir(parents=True, exist_ok=True)
    PLOTS[sys.argv[1]](*sys.argv[2:4])
