# =============================================================================
# loop.py      whole modulator from power-up, with the sequencer
# =============================================================================
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, blocks, fullscale, loop, measure, model, spice, stress, tank  # noqa: E402

import resonator  # noqa: E402

TONE = 251e6
CLOCKS = 300
PIN_TOLERANCE_DB = 0.1
RAMP, ENABLE, SETTLE_WINDOW, STOP = loop.RAMP, loop.ENABLE, loop.SETTLE_WINDOW, loop.STOP
BANK, WAVES = loop.BANK, loop.WAVES
# The DAC pulses are timed with the resonator at middle codes (ctrim 8, gtrim 3), because
# the trim search runs beside them. DAC1's collectors see the tank's capacitance but
# hardly its codes.
MID_CODES = (8, 3)
# the whole circuit runs at the first of these that goes through
RELTOLS = ("1e-4", "5e-5")


# -----------------------------------------------------------------------------
# Whole-circuit run
# -----------------------------------------------------------------------------
def netlist_text(corner):
    cells = [Path(line.split()[1]).read_text() for line in corner.header if line.startswith(".include")]
    return Path(bench.CORE).read_text() + "\n" + "\n".join(cells)


def whole_circuit(corner, ctrim, gtrim, source_amplitude):
    params = bench.trim_parameters(ctrim, gtrim)
    params.update({"vin_amp": source_amplitude, "fin": TONE, "t_en": ENABLE, "t_ramp": RAMP})
    text = netlist_text(corner)
    counts = stress.census(text, "bpdsm_core")
    probes, labels, found = stress.probes(text, "bpdsm_core", "xcore", bench.CORE_PINS)
    total = stress.totals(counts, text, "bpdsm_core")
    stress.check_counts(found, total)
    for cell, models in sorted(counts.items()):
        if models:
            print(f"devices {cell}: " + ", ".join(f"{m} {n}" for m, n in sorted(models.items())))
    print(f"instances = {stress.transistors(total)}")

    # only the probed nodes and the analysed waves are kept
    nodes = sorted({word[2:-1] for line in probes for word in line.split() if word.startswith("v(")})
    saved = ["valid", "dout_p", "dout_n", "clkp", "clkn", "tankp", "tankn", "inp", "inn",
             "vdda#branch", "vddl#branch", *BANK, *nodes]
    body = [bench.include(bench.PARTS), bench.include(bench.SEQUENCER), bench.CORE_LINE]
    control = ["save " + " ".join(dict.fromkeys(saved)),
               f"tran 5p {STOP:g} 0 10p",
               "let clk = v(clkp) - v(clkn)",
               "let tank = v(tankp) - v(tankn)",
               "let pins = v(inp) - v(inn)",
               "let pins_cm = (v(inp) + v(inn)) / 2",
               "let idda = -i(vdda)", "let iddl = -i(vddl)",
               "set wr_singlescale",
               "wrdata loop.txt " + " ".join(
                   w if w in ("clk", "tank", "pins", "pins_cm", "idda", "iddl") else f"v({w})" for w in WAVES),
               *probes]
    # While input_gm wakes its input pair saturates, with its collector near its emitter,
    # and at slow_cold the solver may stop there with "timestep too small" at reltol 1e-4
    # (design notes, section 8.14). Only that stop is retried, once, at 5e-5.
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    failures = []
    for reltol in RELTOLS:
        options, count = re.subn(r"reltol=\S+", f"reltol={reltol}", bench.OPTIONS)
        if count != 1:
            raise spice.SimulationError(f"no single reltol in {bench.OPTIONS!r}")
        text = bench.deck(corner, "whole modulator from power-up", body, control, params, options)
        try:
            log = spice.run(text, corner.folder, "loop")
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            failures.append(f"reltol {reltol}: {error}")
            print(f"whole circuit: stopped at reltol {reltol} with timestep too small")
    else:
        raise spice.SimulationError(" | ".join(failures))
    print(f"whole circuit: ran through at reltol {reltol}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = spice.read_wrdata(corner.folder / "loop.txt", WAVES)
    return data, stress.figures(spice.measures(log), labels), cpu


def analyse(data, corner, full_scale):
    t = data["scale"]
    figures = {}

    # power-down must have settled before enable
    # a change below the 2 uA of the power-down row counts as settled
    figures["pd_idda_ua"] = 1e6 * loop.settled(t, data["idda"], ENABLE, SETTLE_WINDOW, 2e-6, "vdda current")
    # the test tone runs from t = 0, so the pins are checked in common mode
    loop.settled(t, data["pins_cm"], ENABLE, SETTLE_WINDOW, 2e-3, "input pin common mode")
    for node in BANK:
        loop.settled(t, data[node], ENABLE, SETTLE_WINDOW, 2e-3, node)

    t_valid = loop.valid_time(t, data["valid"], corner.vddl)
    print(f"valid_ns = {(t_valid - ENABLE) * 1e9:.4f}")
    edges, reads = loop.sample_instants(t, data["clk"], t_valid, CLOCKS)
    bits = measure.bits_from_cml(t, data["dout_p"], data["dout_n"], reads)
    stop = edges[-1] + bench.PERIOD
    figures["tone_dbfs"] = measure.tone_dbfs(edges, bits, TONE)
    window = (t >= edges[0]) & (t <= stop)
    figures["pin_dbfs"] = loop.pin_level_dbfs(t[window], data["pins"][window], TONE, full_scale)
    figures["power_mw"] = 1e3 * loop.power(t, data["idda"], data["iddl"], corner.vdd, corner.vddl, edges[0], stop)
    figures["tank_swing_mv"] = 1e3 * np.abs(data["tank"][window]).max()
    figures["ones_fraction"] = float((bits > 0).mean())
    for node in BANK:
        figures[f"bank_{node.split('.')[-1]}_at_valid_v"] = float(np.interp(t_valid, t, data[node]))
    return figures, bits


def model_tone(corner, trimmed, dac, reff, pin_amplitude):
    """Tone of the behavioural loop at this corner's block figures and pin drive.

    The transistor loop is noiseless in transient and has no mismatch, so the model
    runs with the 0.5 ps of the clock pins, no input noise and no offset.
    """
    settled, result = trimmed
    codes = (result.ctrim, result.gtrim)
    _, _, _, compression = resonator.swing(settled, *codes)
    paths = blocks.coupling_and_summer(settled, *codes)
    p = blocks.loop_parameters(result.f_peak_mhz * 1e6, result.q_eff, paths, dac, reff, compression)
    bits = model.simulate(p, TONE, pin_amplitude / p.full_scale, 4096)
    t = np.arange(bits.size) * p.period
    return measure.tone_dbfs(t[1024:], bits[1024:], TONE)


def main():
    corner = bench.Corner()
    # The DAC and Reff runs take a second core beside the trim search: this bench is the
    # longest of a check, and both must end before the whole circuit can start. The DAC
    # pulses give both the full scale (held data) and the model's edges.
    with ThreadPoolExecutor(max_workers=1) as pool:
        dac_runs = pool.submit(lambda: (fullscale.input_reff(corner), blocks.dac_timing(corner, *MID_CODES)))
        settled = tank.settled(corner)
        result = tank.trim_search(settled, log=lambda line: None)
        (reff, divider), dac = dac_runs.result()
    ctrim, gtrim, f_peak, q_eff = result
    idac = dac["idac1"]
    full_scale = measure.full_scale(idac, reff)
    # -6 dBFS at the pins: half of full scale there, scaled back through the divider
    source = full_scale / 2 / divider
    for name, value in [("ctrim", ctrim), ("gtrim", gtrim), ("f_peak_mhz", f_peak), ("q_eff", q_eff),
                        ("reff_ohm", reff), ("input_divider", divider), ("idac_ma", idac * 1e3),
                        ("full_scale_v", full_scale), ("source_amplitude_v", source)]:
        print(f"{name} = {value:.4f}")
    print(f"whole circuit: power-up ramp {RAMP * 1e9:g} ns, enable at {ENABLE * 1e9:g} ns, "
          f"stop at {STOP * 1e9:g} ns, reltol {RELTOLS[0]} (a stop retried at {RELTOLS[1]})")

    data, ((npn_path, vce), (lv_path, lv)), cpu = whole_circuit(corner, ctrim, gtrim, source)
    figures, _ = analyse(data, corner, full_scale)
    if abs(figures["pin_dbfs"] + 6.02) > PIN_TOLERANCE_DB:
        raise measure.MeasureError(f"pin level {figures['pin_dbfs']:.3f} dBFS, not -6 dBFS")
    pin_amplitude = full_scale * 10 ** (figures["pin_dbfs"] / 20)
    figures["model_tone_dbfs"] = model_tone(corner, (settled, result), dac, reff, pin_amplitude)
    figures["model_gap_db"] = abs(figures["tone_dbfs"] - figures["model_tone_dbfs"])
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"npn_vce_max_v = {vce:.4f}")
    print(f"lv_stress_max_v = {lv:.4f}")
    print(f"worst npn: {npn_path}; worst sg13_lv: {lv_path}")


if __name__ == "__main__":
    bench.run_bench(main, "loop")
