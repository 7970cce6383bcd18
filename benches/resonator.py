# =============================================================================
# resonator.py      trim search, tank Q and ring-down at one corner
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from bpdsm import bench, measure, spice, tank  # noqa: E402

# The .ic also sets a coil current of V / 3.14 ohm, which rings about five times larger
# than the voltage step, so 3 mV here starts the tank near 15 mV.
KICK = 3e-3
KICK_RANGE = (10e-3, 20e-3)
# the kick is read over the first quarter period, before an unstable tank has grown
KICK_WINDOW = 1e-9
RING_TIME = 2e-6


def ring_down(corner, ctrim, gtrim):
    """2 us of the tank bench from a differential kick of about 15 mV, no input."""
    body = [*tank.TANK,
            f".ic v(tankp)={{vdd + {KICK / 2:g}}} v(tankn)={{vdd - {KICK / 2:g}}}"]
    control = [f"tran 50p {RING_TIME:g} 0 50p", "set wr_singlescale",
               "let vt = v(tankp) - v(tankn)", "linearize vt",
               "wrdata ring.txt vt"]
    text = bench.deck(corner, "tank ring-down", body, control, bench.trim_parameters(ctrim, gtrim))
    spice.run(text, corner.folder, "ring")
    data = spice.read_wrdata(corner.folder / "ring.txt", ["vt"])
    start = np.abs(data["vt"][data["scale"] <= KICK_WINDOW]).max()
    if not KICK_RANGE[0] <= start <= KICK_RANGE[1]:
        raise measure.MeasureError(f"kick of {start * 1e3:.1f} mV outside 10 to 20 mV")
    return start, measure.ring_ratio(data["scale"], data["vt"], kick_window=KICK_WINDOW)


def main():
    corner = bench.Corner()
    ctrim, gtrim, f_peak, q_eff = tank.trim_search(corner)
    print(f"ctrim = {ctrim}")
    print(f"gtrim = {gtrim}")
    print(f"f_peak_mhz = {f_peak:.3f}")
    print(f"q_eff = {q_eff:.1f}")
    kick, ratio = ring_down(corner, ctrim, gtrim)
    print(f"kick_mv = {kick * 1e3:.2f}")
    print(f"ring_ratio = {ratio:.4f}")


if __name__ == "__main__":
    bench.run_bench(main, "resonator")
