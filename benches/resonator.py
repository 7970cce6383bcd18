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

# large kick for the 50 mV figures, about 65 mV at the start
SWING_KICK = 13e-3
SWING_LEVEL = 50e-3
SWING_TIME = 1e-6
PAIR = [f"@q.xres.xq{n}.qnpn13g2[ic]" for n in (1, 2, 3, 4)]


def ring_down(corner, ctrim, gtrim, tag="ring"):
    """2 us of the tank bench from a differential kick of about 15 mV, no input."""
    body = [f".ic v(tankp)={{vdd + {KICK / 2:g}}} v(tankn)={{vdd - {KICK / 2:g}}}"]
    control = ["save v(tankp) v(tankn)", f"tran 50p {RING_TIME:g} 0 50p", "set wr_singlescale",
               "let vt = v(tankp) - v(tankn)", "linearize vt", f"wrdata {tag}.txt vt"]
    tank.run_tank(corner, "tank ring-down", body, control, tag, bench.trim_parameters(ctrim, gtrim),
                  tank.start_point(corner, gtrim))
    data = spice.read_wrdata(corner.folder / f"{tag}.txt", ["vt"])
    start = np.abs(data["vt"][data["scale"] <= KICK_WINDOW]).max()
    if not KICK_RANGE[0] <= start <= KICK_RANGE[1]:
        raise measure.MeasureError(f"kick of {start * 1e3:.1f} mV outside 10 to 20 mV")
    return start, measure.ring_ratio(data["scale"], data["vt"], kick_window=KICK_WINDOW)


def swing(corner, ctrim, gtrim):
    """Q and pair conductance compression at 50 mV, from a ring-down through that level."""
    body = [f".ic v(tankp)={{vdd + {SWING_KICK / 2:g}}} v(tankn)={{vdd - {SWING_KICK / 2:g}}}"]
    control = ["save v(tankp) v(tankn) " + " ".join(PAIR), f"tran 50p {SWING_TIME:g} 0 50p",
               "set wr_singlescale", "let vt = v(tankp) - v(tankn)",
               f"let ip = {PAIR[0]} + {PAIR[2]} - {PAIR[1]} - {PAIR[3]}",
               "linearize vt ip", "wrdata swing.txt vt ip"]
    tank.run_tank(corner, "tank ring-down at 50 mV", body, control, "swing",
                  bench.trim_parameters(ctrim, gtrim), tank.start_point(corner, gtrim))
    data = spice.read_wrdata(corner.folder / "swing.txt", ["vt", "ip"])
    return tank.compression(data["scale"], data["vt"], data["ip"], level=SWING_LEVEL)


def main():
    corner = tank.settled(bench.Corner())
    result = tank.trim_search(corner)
    print(f"ctrim_first = {result.first_ctrim}")
    print(f"f_peak_first_mhz = {result.peak_before_mhz:.3f}")
    print(f"ctrim = {result.ctrim}")
    print(f"gtrim = {result.gtrim}")
    print(f"f_peak_mhz = {result.f_peak_mhz:.3f}")
    print(f"q_eff = {result.q_eff:.1f}")

    kick, ratio = ring_down(corner, result.ctrim, result.gtrim)
    print(f"kick_mv = {kick * 1e3:.2f}")
    print(f"ring_ratio = {ratio:.4f}")

    # An oscillating tank has no 50 mV figures, and their rows then fail as missing. The
    # compression row is judged at the corners alone, so a mismatch sample skips it.
    if corner.sample:
        print("50 mV ring-down not run in a mismatch sample")
    elif result.q_eff > 0 and ratio < 0.5:
        _, q_level, q_small, drop = swing(corner, result.ctrim, result.gtrim)
        print(f"q_small_ring = {q_small:.1f}")
        print(f"q_50mv = {q_level:.1f}")
        print(f"compression_50mv_pct = {drop * 100:.3f}")


if __name__ == "__main__":
    bench.run_bench(main, "resonator")
