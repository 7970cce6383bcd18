# =============================================================================
# loop.py      whole modulator from enable, with the sequencer, at one corner
# =============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, fullscale, measure, model, spice, tank  # noqa: E402

TONE = 251e6
ENABLE = 40e-9
CLOCKS = 300
STOP = 495e-9
# The supply ramp leaves slow nodes behind for a few tens of ns, which no real
# power-down sees, so the stress probes start just before enable.
STRESS_FROM = ENABLE - 5e-9
# reltol 1e-3 ran a 60 ns test of the core about a quarter faster than 1e-4
FAST = ".option method=gear reltol=1e-3 klu"
NPN = ("npn13g2",)
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
WAVES = bench.LOOP_WAVES


# -----------------------------------------------------------------------------
# Device stress probes
# -----------------------------------------------------------------------------
def _node(name):
    return "0" if name == "0" else f"v({name})"


def stress_probes(netlist_text):
    """ngspice lines measuring VCE of every npn13G2 and every pair of sg13_lv terminals."""
    lines, labels, index = [], {}, 0
    port_nodes = bench.CORE_PINS
    for path, model, nodes in spice.devices(netlist_text, "bpdsm_core", NPN + LV, "xcore", port_nodes):
        if model in NPN:
            pairs = [(nodes[0], nodes[2], "vce")]
            extremes = ["max"]
        else:
            terminals = nodes[:4]
            pairs = [(a, b, "pair") for i, a in enumerate(terminals) for b in terminals[i + 1:]]
            extremes = ["max", "min"]
        for a, b, kind in pairs:
            if a == b:
                continue
            label = f"s{index}"
            index += 1
            labels[label] = (path, kind)
            lines.append(f"let {label} = {_node(a)} - {_node(b)}")
            for extreme in extremes:
                lines.append(f"meas tran {label}_{extreme} {extreme} {label} from={STRESS_FROM:g}")
    if not labels:
        raise spice.SimulationError("no npn13G2 or sg13_lv device found in the core")
    return lines, labels


def stress_figures(values, labels):
    vce, lv = {}, {}
    for label, (path, kind) in labels.items():
        top = values.get(f"{label}_max")
        if top is None:
            raise spice.SimulationError(f"stress measure {label} of {path} missing")
        if kind == "vce":
            vce[f"{path} {label}"] = top
        else:
            bottom = values.get(f"{label}_min")
            if bottom is None:
                raise spice.SimulationError(f"stress measure {label} of {path} missing")
            lv[f"{path} {label}"] = max(abs(top), abs(bottom))
    return measure.worst(vce), measure.worst(lv) if lv else ("none", 0.0)


# -----------------------------------------------------------------------------
# Whole-circuit run
# -----------------------------------------------------------------------------
def whole_circuit(corner, ctrim, gtrim, vin_amp):
    params = bench.trim_parameters(ctrim, gtrim)
    params.update({"vin_amp": vin_amp, "fin": TONE, "t_en": ENABLE})
    netlist = Path(bench.CORE).read_text() + "\n" + "\n".join(
        Path(line.split()[1]).read_text() for line in corner.header if line.startswith(".include"))
    probes, labels = stress_probes(netlist)
    body = [bench.include(bench.PARTS), bench.include(bench.SEQUENCER), bench.CORE_LINE]
    control = [f"tran 5p {STOP:g} 0 10p",
               "let clk = v(clkp) - v(clkn)",
               "let tank = v(tankp) - v(tankn)",
               "let idda = -i(vdda)", "let iddl = -i(vddl)",
               "set wr_singlescale",
               "wrdata loop.txt " + " ".join(
                   "v(" + w + ")" if w in ("valid", "dout_p", "dout_n") else w for w in WAVES),
               *probes]
    text = bench.deck(corner, "whole modulator from enable", body, control, params, FAST)
    log = spice.run(text, corner.folder, "loop")
    data = spice.read_wrdata(corner.folder / "loop.txt", WAVES)
    return data, stress_figures(spice.measures(log), labels)


def analyse(data, corner):
    t = data["scale"]
    valid_edges = measure.crossings(t, data["valid"], rising=True, level=corner.vddl / 2)
    if valid_edges.size == 0:
        raise measure.MeasureError("valid never rose")
    t_valid = valid_edges[0]
    # the master samples at the rising clock edge; the slave output is read 0.75 T later
    edges = measure.crossings(t, data["clk"], rising=True)
    edges = edges[edges > t_valid][:CLOCKS]
    if edges.size < CLOCKS or edges[-1] + 0.75 * bench.PERIOD > t[-1]:
        raise measure.MeasureError(f"only {edges.size} clocks after valid in the run")
    bits = measure.bits_from_cml(t, data["dout_p"], data["dout_n"], edges + 0.75 * bench.PERIOD)
    tone = measure.tone_dbfs(edges, bits, TONE)
    window = (t >= edges[0]) & (t <= edges[-1] + bench.PERIOD)
    span = t[window][-1] - t[window][0]
    power = (np.trapezoid(data["idda"][window], t[window]) * corner.vdd
             + np.trapezoid(data["iddl"][window], t[window]) * corner.vddl) / span
    swing = np.abs(data["tank"][window]).max()
    return {"valid_ns": (t_valid - ENABLE) * 1e9, "tone_dbfs": tone,
            "power_mw": power * 1e3, "tank_swing_mv": swing * 1e3,
            "ones_fraction": float((bits > 0).mean())}


def model_tone(f_peak_mhz, q_eff, idac, reff):
    """Tone of the behavioural loop at -6 dBFS with this corner's tank and full scale.

    The loop delay and the direct path are the design values, not yet measured at the
    corner.
    """
    p = model.LoopParameters(f0=f_peak_mhz * 1e6, q=q_eff, dac1=2 * idac, r_eff=reff)
    bits = model.simulate(p, TONE, 0.5, 4096)
    t = np.arange(bits.size) * p.period
    return measure.tone_dbfs(t[1024:], bits[1024:], TONE)


def main():
    corner = bench.Corner()
    ctrim, gtrim, f_peak, q_eff = tank.trim_search(corner, log=lambda line: None)
    reff = fullscale.input_reff(corner)
    idac = fullscale.dac_current(corner)
    full_scale = measure.full_scale(idac, reff)
    print(f"ctrim = {ctrim}")
    print(f"gtrim = {gtrim}")
    print(f"f_peak_mhz = {f_peak:.3f}")
    print(f"q_eff = {q_eff:.1f}")
    print(f"reff_ohm = {reff:.1f}")
    print(f"idac_ma = {idac * 1e3:.4f}")
    print(f"full_scale_v = {full_scale:.4f}")
    data, ((npn_path, vce), (lv_path, lv)) = whole_circuit(corner, ctrim, gtrim, full_scale / 2)
    figures = analyse(data, corner)
    figures["model_tone_dbfs"] = model_tone(f_peak, q_eff, idac, reff)
    figures["model_gap_db"] = abs(figures["tone_dbfs"] - figures["model_tone_dbfs"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"npn_vce_max_v = {vce:.4f}")
    print(f"lv_stress_max_v = {lv:.4f}")
    print(f"worst npn: {npn_path}; worst sg13_lv: {lv_path}")


if __name__ == "__main__":
    bench.run_bench(main, "loop")
