# =============================================================================
# tank.py      tank bench sweeps and the resonator trim search
# =============================================================================
"""Tank impedance sweeps and the choice of ctrim and gtrim at one corner."""

import numpy as np

from . import measure, spice, trim
from .bench import ROOT, deck, include

CTRIM_SWEEP = (215e6, 285e6, 1401)


# -----------------------------------------------------------------------------
# Tank bench: the blocks on the tank, biased, trims at vdda level
# -----------------------------------------------------------------------------
TANK = [include(ROOT / "benches" / "tank.inc")]


def _alter_trims(corner, ctrim, gtrim):
    lines = [f"alter vct{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(ctrim, 4))]
    lines += [f"alter vgt{i} dc = {b * corner.vdd:g}" for i, b in enumerate(trim.bits(gtrim, 3))]
    return lines


def tank_sweeps(corner, codes, tag, sweep):
    """Complex tank impedance for each (ctrim, gtrim) pair: code -> (freqs, Z)."""
    body = [*TANK, "itank tankn tankp dc 0 ac 1"]
    control = []
    start, stop, points = sweep
    for index, (ctrim, gtrim) in enumerate(codes):
        control += _alter_trims(corner, ctrim, gtrim)
        control += [f"ac lin {points} {start:g} {stop:g}",
                    "let zt = v(tankp) - v(tankn)",
                    f"wrdata {tag}_{index}.txt real(zt) imag(zt)", "destroy all"]
    text = deck(corner, f"tank sweep {tag}", body, ["set wr_singlescale"] + control)
    spice.run(text, corner.folder, tag)
    result = {}
    for index, code in enumerate(codes):
        data = spice.read_wrdata(corner.folder / f"{tag}_{index}.txt", ["re", "im"])
        result[code] = (data["scale"], data["re"] + 1j * data["im"])
    return result


def trim_search(corner, log=print):
    """ctrim for the smallest peak error, then gtrim nearest Q = 250, as in the trim rules."""
    nominal_gtrim = 3
    sweeps = tank_sweeps(corner, [(c, nominal_gtrim) for c in range(16)], "ctrim", CTRIM_SWEEP)
    peaks = {}
    for (ctrim, _), (freqs, impedance) in sweeps.items():
        magnitude = np.abs(impedance)
        peaks[ctrim] = freqs[int(np.argmax(magnitude))] / 1e6
        log(f"peak_ctrim{ctrim}_mhz = {peaks[ctrim]:.3f}")
    ctrim = trim.pick_ctrim(peaks)
    # 10 kHz steps resolve Q up to about 2000, and +-25 MHz reaches the -3 dB points of
    # a tank with |Q| down to 5
    centre = peaks[ctrim] * 1e6
    sweeps = tank_sweeps(corner, [(ctrim, g) for g in range(8)], "gtrim",
                         (centre - 25e6, centre + 25e6, 5001))
    q_by_code, peak_by_code = {}, {}
    for (_, gtrim), (freqs, impedance) in sweeps.items():
        peak_by_code[gtrim], q_by_code[gtrim] = measure.resonance(freqs, impedance)
        log(f"q_gtrim{gtrim} = {q_by_code[gtrim]:.1f}")
    gtrim = trim.pick_gtrim(q_by_code)
    return ctrim, gtrim, peak_by_code[gtrim] / 1e6, q_by_code[gtrim]
