# =============================================================================
# model.py      behavioural loop fed by the block benches of one corner
# =============================================================================
import sys
from dataclasses import asdict, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bpdsm import bench, blocks, fullscale, measure, model, spice, tank  # noqa: E402

import resonator  # noqa: E402

TRIM_CONDITION, CROSSINGS = tank.TRIM_CONDITION, tank.HELD_CROSSINGS
LEAST_NOISE_RATIO = 0.5
# L / Rs of the bench coil, which the high-pass must match
TANK_TAU = 20e-9 / 6.28


# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------
def held_tanks(corner, result):
    """Peak and Q at the four crossings with the codes found at 27 C and 2.5 V."""
    if (corner.temp, corner.vdd) != TRIM_CONDITION:
        at_trim = tank.settled(corner, *TRIM_CONDITION)
        result = tank.trim_search(at_trim, log=lambda line: None)
    print(f"held ctrim = {result.ctrim}, gtrim = {result.gtrim} (found at 27 C and 2.5 V)")
    found = {}
    for temp, vdd in CROSSINGS:
        _, f_peak, q = tank.held(corner, result, temp, vdd)
        found[tank.HeldCorner.label(temp, vdd)] = (f_peak, q)
    return found


def parameters(corner):
    """Loop parameters at the corner, each from its block bench, printed as read."""
    settled = tank.settled(corner)
    result = tank.trim_search(settled, log=lambda line: None)
    codes = (result.ctrim, result.gtrim)
    print(f"ctrim = {result.ctrim}")
    print(f"gtrim = {result.gtrim}")

    # noise, first showing that the resistors make it
    noise_ratios = blocks.resistor_noise(corner)
    for name, ratio in noise_ratios.items():
        print(f"noise_ratio_{name} = {ratio:.3f}")
        if ratio < LEAST_NOISE_RATIO:
            raise spice.SimulationError(f"{name} makes {ratio:.2f} of its thermal noise")
    noise = blocks.input_noise(settled, *codes)
    clock_noise = blocks.clock_noise(corner)

    # resonator, coupling high-pass and summer
    paths = blocks.coupling_and_summer(settled, *codes)
    _, _, _, compression = resonator.swing(settled, *codes)

    # full scale, the DACs, jitter and offset
    reff, _ = fullscale.input_reff(corner)
    dac = blocks.dac_timing(corner, *codes)
    total_jitter, own_jitter = blocks.jitter(clock_noise, dac["clock_slope"])
    offset = blocks.offsets(corner)

    figures = {"f_peak_mhz": result.f_peak_mhz, "q_eff": result.q_eff,
               "tau_c_ns": paths["tau_c"] * 1e9, "residual_lowpass_pct": 100 * (paths["tau_c"] / TANK_TAU - 1),
               "hp_gain": paths["hp_gain"], "summer_gain": paths["summer_gain"],
               "summer_pole_ghz": paths["summer_pole"] / 1e9, "r_direct_ohm": paths["r_direct"],
               "direct_pole_ghz": paths["direct_pole"] / 1e9, "compression_50mv_pct": 100 * compression,
               "reff_ohm": reff, "loop_delay_ps": dac["t_d1"] * 1e12, "width_ps": dac["width1"] * 1e12,
               "loop_delay_dac2_ps": dac["t_d2"] * 1e12, "width_dac2_ps": dac["width2"] * 1e12,
               "dac1_ma": dac["dac1"] * 1e3, "dac2_ma": dac["dac2"] * 1e3,
               "dac2_ratio": dac["dac2"] / dac["dac1"],
               "jitter_ps": total_jitter * 1e12, "jitter_rx_ps": own_jitter * 1e12,
               "offset_mv": offset["offset_mv"], "offset_cmp_mv": offset["offset_cmp_mv"],
               "input_noise_nv_rthz": noise * 1e9}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    p = blocks.loop_parameters(result.f_peak_mhz * 1e6, result.q_eff, paths, dac, reff, compression,
                               offset["offset_mv"] * 1e-3, total_jitter, noise)
    print(f"k_direct = {p.k:.4f}")
    print(f"full_scale_v = {p.full_scale:.4f}")
    return p, result


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
def main():
    corner = bench.Corner()
    p, result = parameters(corner)
    model.to_json(p, corner.folder / "parameters.json")
    print("parameters: " + ", ".join(f"{k}={v:.4g}" for k, v in asdict(p).items()
                                     if isinstance(v, float)))

    worst, tones = model.worst_sndr(p)
    for tone, value in tones:
        print(f"sndr_{tone / 1e6:.3f}mhz_db = {value:.2f}")
    print(f"sndr_db = {worst:.2f}")

    variants = model.rc_variants(p)
    verdicts = [model.stable(variant) for variant in variants]
    for variant, verdict in zip(variants, verdicts):
        print(f"stable with rcor x{variant.rcor / p.rcor:.1f}, ccor x{variant.ccor / p.ccor:.1f}: {verdict}")
    print(f"stable_rc20 = {int(all(verdicts))}")
    rc_values, rc_worst = model.rc_sndr(p)
    for name, value in rc_values.items():
        print(f"sndr_{name.replace(' x', '_x').replace('.', 'p')}_db = {value:.2f}")
    print(f"sndr_rc20_db = {rc_worst:.2f}")

    # the held crossings' row is judged at the corners alone
    if corner.sample:
        print("held crossings not run in a mismatch sample")
        return
    held = {}
    for name, (f_peak, q) in held_tanks(corner, result).items():
        held[name], _ = model.worst_sndr(replace(p, f0=f_peak, q=q))
        print(f"sndr_held_{name}_db = {held[name]:.2f} (peak {f_peak / 1e6:.3f} MHz, Q {q:.1f})")
    name, value = measure.worst(held, larger_is_worse=False)
    print(f"sndr_held_db = {value:.2f}")
    print(f"worst held crossing: {name}")


if __name__ == "__main__":
    bench.run_bench(main, "model")
