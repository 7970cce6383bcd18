# =============================================================================
# test_stability.py      known answers for loop gain, margins and settling
# =============================================================================
import numpy as np
import pytest

from bpdsm import stability
from bpdsm.measure import MeasureError

FREQS = np.logspace(3, 10, 2801)


def two_pole(gain, first, second, freqs=FREQS):
    s = 1j * freqs
    return gain / ((1 + s / first) * (1 + s / second))


def crossing_of(loop, freqs=FREQS):
    """Unity crossing and phase margin found on a fine grid, for reference."""
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return freqs[index], 180 + np.degrees(np.angle(loop[index]))


# -----------------------------------------------------------------------------
# Double injection
# -----------------------------------------------------------------------------
def injections(gain, z_in, z_out):
    """Responses of a break between a driver (-gain, output impedance z_out) and a
    load z_in: node voltages for a unit series voltage, current for a unit current."""
    v_load = 1 / (1 + (gain + z_out / z_in))
    v_drive = v_load - 1
    v_node = 1 / (1 / z_in + (1 + gain) / z_out)
    i_series = -v_node / z_in
    return v_drive, v_load, i_series


def test_middlebrook_recovers_loaded_loop_gain():
    gain = two_pole(1000, 1e5, 1e8)
    z_in = 1 / (1e-4 + 1j * FREQS * 2e-12)
    z_out = 500.0 + 0 * FREQS
    loop = stability.middlebrook(*injections(gain, z_in, z_out))
    expected = gain * z_in / (z_in + z_out)
    assert np.allclose(loop, expected, rtol=1e-9)
    # the voltage ratio alone would read the unloaded gain plus z_out / z_in
    v_drive, v_load, _ = injections(gain, z_in, z_out)
    assert not np.allclose(-v_drive / v_load, expected, rtol=1e-2)


def test_middlebrook_sign_of_negative_feedback():
    gain = 10.0 + 0 * FREQS
    loop = stability.middlebrook(*injections(gain, 1e9 + 0 * FREQS, 1e-3 + 0 * FREQS))
    assert loop[0].real == pytest.approx(10.0, rel=1e-6)
    flipped = stability.middlebrook(*injections(-gain, 1e9 + 0 * FREQS, 1e-3 + 0 * FREQS))
    assert flipped[0].real == pytest.approx(-10.0, rel=1e-6)


def test_middlebrook_rejects_missing_and_garbled_input():
    v_drive, v_load, i_series = injections(two_pole(100, 1e5, 1e8), 1e6 + 0 * FREQS, 1.0 + 0 * FREQS)
    with pytest.raises(MeasureError):
        stability.middlebrook(v_drive, v_load[:-1], i_series)
    with pytest.raises(MeasureError):
        stability.middlebrook(v_drive, np.zeros_like(v_load), i_series)
    broken = v_drive.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        stability.middlebrook(broken, v_load, i_series)


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def test_margins_of_two_pole_loop():
    loop = two_pole(1000, 1e4, 1e7)
    found = stability.margins(FREQS, loop)
    frequency, margin = crossing_of(loop)
    assert len(found["crossings"]) == 1
    assert found["crossings"][0][0] == pytest.approx(frequency, rel=0.01)
    # about 52 degrees: the second pole sits below the crossing of the first alone
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert 45 < found["phase_margin_deg"] < 60
    # 1 kHz lies a decade below the first pole
    assert found["low_frequency_db"] == pytest.approx(60 - 10 * np.log10(1.01), abs=0.001)
    assert found["gain_margin_db"] is None


def test_margins_follow_a_halved_gain():
    high = stability.margins(FREQS, two_pole(1000, 1e4, 1e7))
    low = stability.margins(FREQS, two_pole(500, 1e4, 1e7))
    assert low["low_frequency_db"] == pytest.approx(high["low_frequency_db"] - 6.02, abs=0.01)
    assert low["phase_margin_deg"] > high["phase_margin_deg"] + 10


def test_gain_margin_of_three_pole_loop():
    s = 1j * FREQS
    loop = 10 / (1 + s / 1e6) ** 3
    found = stability.margins(FREQS, loop)
    # -180 degrees at sqrt(3) MHz, where |L| = 10 / 8
    assert found["gain_margin_db"] == pytest.approx(-20 * np.log10(10 / 8), abs=0.05)
    assert found["phase_margin_deg"] < 0


def shaped(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def test_worst_crossing_in_both_orders():
    freqs = np.logspace(3, 9, 9)
    # three crossings (down, up, down) with the phase held across each
    gain = [30, 20, -10, -10, 10, 10, -10, -20, -30]
    phase = [-5, -120, -120, -80, -80, -140, -140, -150, -160]
    found = stability.margins(freqs, shaped(gain, phase))
    margins = [margin for _, margin in found["crossings"]]
    assert margins == pytest.approx([60, 100, 40], abs=1e-6)
    assert found["phase_margin_deg"] == pytest.approx(40, abs=1e-6)
    # the same loop with the worst crossing first
    phase = [-5, -140, -140, -80, -80, -120, -120, -150, -160]
    found = stability.margins(freqs, shaped(gain, phase))
    assert found["crossings"][0][1] == pytest.approx(40, abs=1e-6)
    assert found["phase_margin_deg"] == pytest.approx(40, abs=1e-6)


def test_loop_that_never_reaches_0_db_has_no_margin():
    # an idle regulator: -32 dB at low frequency, falling from there
    with pytest.raises(stability.NoCrossing, match="never reaches 0 dB") as error:
        stability.margins(FREQS, two_pole(10 ** (-32 / 20), 1e4, 1e7))
    assert error.value.low_frequency_db == pytest.approx(-32 - 10 * np.log10(1.01), abs=0.001)


def test_margins_reject_positive_feedback_and_garbled_input():
    with pytest.raises(MeasureError, match="positive feedback"):
        stability.margins(FREQS, -two_pole(1000, 1e4, 1e7))
    with pytest.raises(MeasureError):
        stability.margins(FREQS[::-1], two_pole(1000, 1e4, 1e7))
    loop = two_pole(1000, 1e4, 1e7)
    loop[10] = np.nan
    with pytest.raises(MeasureError):
        stability.margins(FREQS, loop)
    with pytest.raises(MeasureError):
        stability.margins(FREQS[:-1], two_pole(1000, 1e4, 1e7))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def test_settling_of_falling_and_rising_steps():
    t = np.linspace(0, 400e-9, 40001)
    tau = 10e-9
    start = 20e-9
    step = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    # 10 mV of a 1 V step: 4.6 time constants
    expected = tau * np.log(100)
    assert stability.settled_after(t, 2.5 - step, start, 0.01, 50e-9) == pytest.approx(expected, rel=0.01)
    assert stability.settled_after(t, 1.0 + step, start, 0.01, 50e-9) == pytest.approx(expected, rel=0.01)
    # twice the time constant, twice the time
    slow = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / (2 * tau)))
    assert stability.settled_after(t, slow, start, 0.01, 50e-9) == pytest.approx(2 * expected, rel=0.01)


def test_settling_fails_on_a_moving_or_garbled_node():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(MeasureError, match="not settled"):
        stability.settled_after(t, t / 400e-9, 20e-9, 0.01, 50e-9)
    with pytest.raises(MeasureError):
        stability.settled_after(t, np.ones(4000), 20e-9, 0.01, 50e-9)
    with pytest.raises(MeasureError):
        stability.settled_after(t, np.full(4001, np.nan), 20e-9, 0.01, 50e-9)
    with pytest.raises(MeasureError):
        stability.settled_after(t, np.ones(4001), 390e-9, 0.01, 50e-9)


# -----------------------------------------------------------------------------
# Loop break in the stability bench
# -----------------------------------------------------------------------------
def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "stability.py"
    spec = importlib.util.spec_from_file_location("stability_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST = """
.subckt other a b
XM14 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt input_gm inp inn vb vss
XM12 vb g vss vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XM14 da vb
+ cs vss sg13_hv_nmos w=20u l=1u ng=1 m=1
XR3 vdda vb vss rppd w=1e-6 l=32.62e-6 m=4 b=0
.ends
"""


def test_break_moves_only_the_named_gate():
    bench = bench_module()
    name, lines = bench.broken_copy(NETLIST, "input_gm", "xm14", "vb")
    assert name == "input_gm_xm14_break"
    assert lines[0] == ".subckt input_gm_xm14_break inp inn vb vss vb vb_load"
    assert "XM14 da vb_load cs vss sg13_hv_nmos w=20u l=1u ng=1 m=1" in lines
    # the sink and the pull-up stay on vb, and the other cell is not copied
    assert "XM12 vb g vss vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1" in lines
    assert "XR3 vdda vb vss rppd w=1e-6 l=32.62e-6 m=4 b=0" in lines
    assert not any(line.startswith("XM14 a b") for line in lines)
    assert lines[-1] == ".ends"


def test_break_fails_on_a_wrong_instance_or_net():
    bench = bench_module()
    from bpdsm.spice import SimulationError
    with pytest.raises(SimulationError):
        bench.broken_copy(NETLIST, "input_gm", "xm99", "vb")
    with pytest.raises(SimulationError):
        bench.broken_copy(NETLIST, "input_gm", "xm12", "vb")
    with pytest.raises(SimulationError):
        bench.broken_copy(NETLIST, "summer", "xm14", "vb")


# -----------------------------------------------------------------------------
# Crossed corner headers
# -----------------------------------------------------------------------------
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def corner_header(mos, res, cap, hbt, suffix=""):
    return "\n".join([
        "* corner",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        ".temp 85",
        ".param vdd=2.75",
        "",
    ])


def test_crossed_header_swaps_the_passives_both_ways():
    fast = corner_header("ff", "bcs", "bcs", "bcs")
    assert stability.passive_corner(fast) == "bcs"
    crossed = stability.crossed_header(fast)
    assert crossed == corner_header("ff", "wcs", "wcs", "wcs")
    assert stability.passive_corner(crossed) == "wcs"
    slow = corner_header("ss", "wcs", "wcs", "wcs")
    assert stability.crossed_header(slow) == corner_header("ss", "bcs", "bcs", "bcs")


def test_crossed_header_keeps_mos_supply_temperature_and_mismatch():
    crossed = stability.crossed_header(corner_header("ff", "wcs", "wcs", "wcs", "_mismatch"))
    assert f".lib {MODELS}/cornerMOShv.lib mos_ff" in crossed
    assert f".lib {MODELS}/cornerDIO.lib dio_ff" in crossed
    assert f".lib {MODELS}/cornerRES.lib res_bcs_mismatch" in crossed
    assert f".lib {MODELS}/cornerHBT.lib hbt_bcs_mismatch" in crossed
    assert ".temp 85" in crossed and ".param vdd=2.75" in crossed


def test_typical_header_has_no_crossing():
    typical = corner_header("tt", "typ", "typ", "typ")
    assert stability.passive_corner(typical) == "typ"
    with pytest.raises(MeasureError):
        stability.crossed_header(typical)


def test_crossed_header_rejects_missing_mixed_and_garbled_sections():
    full = corner_header("ff", "bcs", "bcs", "bcs")
    without_hbt = "\n".join(line for line in full.splitlines() if "cornerHBT" not in line)
    with pytest.raises(MeasureError):
        stability.crossed_header(without_hbt)
    with pytest.raises(MeasureError):
        stability.crossed_header(corner_header("ff", "bcs", "wcs", "bcs"))
    with pytest.raises(MeasureError):
        stability.crossed_header(full.replace("res_bcs", "res_fast"))
    with pytest.raises(MeasureError):
        stability.crossed_header(full.replace("cap_bcs", "res_bcs"))
    twice = full + f".lib {MODELS}/cornerRES.lib res_bcs\n"
    with pytest.raises(MeasureError):
        stability.crossed_header(twice)
    with pytest.raises(MeasureError):
        stability.crossed_header("")
