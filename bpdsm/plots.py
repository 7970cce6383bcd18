# =============================================================================
# plots.py      wake-up and spectrum plots of a loop bench run
# =============================================================================
"""python3 -m bpdsm.plots RUN_FOLDER OUT_FOLDER"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import loop, measure, spice  # noqa: E402


def main(run_folder, out_folder):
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
    figure.suptitle(f"Power-up, enable at {loop.ENABLE * 1e9:.0f} ns, typical corner (schematic)")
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
    axis.set_title(f"Output spectrum, {bits.size} clocks after valid, 251 MHz at -6 dBFS (schematic, tt)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_folder / "spectrum_tt.png", dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
