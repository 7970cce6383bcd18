# =============================================================================
# test_tails.py      mirror walk and tail figures of the tails bench
# =============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tails  # noqa: E402
from bpdsm import spice  # noqa: E402
from bpdsm.measure import MeasureError  # noqa: E402

# a pair with a plain tail, a trimmed segment behind a drain switch, a bias sink
# behind a source switch, a pass device from the line to a second gate node, and a
# degenerated stage
NETLIST = """
.subckt block a b ib on gt vdda vss
XMD ib ib vss vss sg13_hv_nmos w=20u l=2u ng=4 m=4
XMP ib on gl vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMT ta ib vss vss sg13_hv_nmos w=20u l=2u ng=4 m=20
XMS sw gl vss vss sg13_hv_nmos w=20u l=2u ng=4 m=2
XMSW ta gt sw vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XMR r ib src vss sg13_hv_nmos w=10u l=2u ng=2 m=1
XMRUN src on vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XQ1 a b ta vss npn13G2 Nx=1
XQ2 b a ta vss npn13G2 Nx=1
XRR vdda r vss rppd w=1e-6 l=10e-6 m=1 b=0
XQ3 a b e3 vss npn13G2 Nx=1
XRE e3 td vss rsil w=1e-6 l=10e-6 m=1 b=0
XMF td ib vss vss sg13_hv_nmos w=20u l=2u ng=4 m=1
.ends
"""
NODES = ["p", "n", "ib_x", "en", "g", "vdda", "0"]


def _branches():
    devices = tails.block_devices(NETLIST, "block", "xblk", NODES)
    return tails.mirror_branches(devices, "ib_x")


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
def test_spice_numbers():
    assert tails.spice_number("20u") == pytest.approx(20e-6)
    assert tails.spice_number("0.45u") == pytest.approx(0.45e-6)
    assert tails.spice_number("1e-6") == pytest.approx(1e-6)
    assert tails.spice_number("2meg") == pytest.approx(2e6)
    assert tails.spice_number("4") == 4.0
    with pytest.raises(MeasureError):
        tails.spice_number("w20u")


def test_bench_instances_of_listed_cells():
    deck = "xblk p n ib_x en g vdda 0 block\nxother a b other\nrload a b 50\n"
    assert tails.bench_instances(deck, ["block"]) == [("xblk", "block", NODES)]


# -----------------------------------------------------------------------------
# Mirrors
# -----------------------------------------------------------------------------
def test_mirror_branches_resolve_switches_and_ratios():
    diode, branches = _branches()
    assert diode.path == "xblk.xmd"
    found = {b.device: b for b in branches}
    assert set(found) == {"xblk.xmt", "xblk.xms", "xblk.xmr", "xblk.xmf"}
    # a tail behind a degeneration resistor is still a tail
    assert found["xblk.xmf"].tail and found["xblk.xmf"].output == "xblk.td"
    assert found["xblk.xmt"].output == "xblk.ta"
    assert found["xblk.xmt"].ratio == pytest.approx(5.0)
    assert found["xblk.xmt"].switch_gate is None and found["xblk.xmt"].tail
    # the segment sinks from the tail node through its switch
    assert found["xblk.xms"].output == "xblk.ta"
    assert found["xblk.xms"].switch_gate == "g"
    assert found["xblk.xms"].ratio == pytest.approx(0.5)
    # the reset level is a bias sink, switched at its source
    assert found["xblk.xmr"].output == "xblk.r"
    assert found["xblk.xmr"].switch_gate == "en"
    assert found["xblk.xmr"].ratio == pytest.approx(0.125)
    assert not found["xblk.xmr"].tail


def test_mirror_branches_need_one_line_diode():
    devices = tails.block_devices(NETLIST, "block", "xblk", NODES)
    with pytest.raises(MeasureError):
        tails.mirror_branches(devices, "xblk.nosuchnode")
    no_diode = [d for d in devices if d.path != "xblk.xmd"]
    with pytest.raises(MeasureError):
        tails.mirror_branches(no_diode, "ib_x")
    lone_diode = [d for d in devices if d.path == "xblk.xmd"]
    with pytest.raises(MeasureError):
        tails.mirror_branches(lone_diode, "ib_x")


def test_tail_errors_known_answer():
    _, branches = _branches()
    currents = {"xblk.xmt": 1.02e-3, "xblk.xms": 0.10e-3, "xblk.xmr": 20e-6, "xblk.xmf": 48e-6}
    levels = {"g": 2.5, "en": 2.5}
    tails_found, sinks = tails.tail_errors(branches, currents, 200e-6, levels, 1.25)
    assert tails_found == {"xblk.xmt+xblk.xms (xblk.ta)": pytest.approx(100 * (1.12 / 1.10 - 1)),
                           "xblk.xmf (xblk.td)": pytest.approx(-4.0)}
    assert sinks == {"xblk.xmr (xblk.r)": pytest.approx(-20.0)}
    # with its switch open the segment counts in neither the current nor the ratio
    levels["g"] = 0.0
    tails_found, _ = tails.tail_errors(branches, currents, 200e-6, levels, 1.25)
    assert tails_found["xblk.xmt+xblk.xms (xblk.ta)"] == pytest.approx(2.0)


def test_tail_errors_reject_a_dead_line_or_an_open_group():
    _, branches = _branches()
    currents = {"xblk.xmt": 1e-3, "xblk.xms": 0.1e-3, "xblk.xmr": 25e-6, "xblk.xmf": 50e-6}
    with pytest.raises(MeasureError):
        tails.tail_errors(branches, currents, 0.0, {"g": 2.5, "en": 2.5}, 1.25)
    with pytest.raises(MeasureError):
        tails.tail_errors(branches, currents, 200e-6, {"g": 2.5, "en": 0.0}, 1.25)


def test_worst_magnitude_in_both_orders():
    assert tails.worst_magnitude({"a": 3.0, "b": -4.0}) == ("b", -4.0)
    assert tails.worst_magnitude({"b": -4.0, "a": 3.0}) == ("b", -4.0)
    assert tails.worst_magnitude({"a": -1.0, "b": 2.5}) == ("b", 2.5)
    with pytest.raises(MeasureError):
        tails.worst_magnitude({})


# -----------------------------------------------------------------------------
# Probes and figures
# -----------------------------------------------------------------------------
def test_probes_cover_every_branch_and_npn():
    devices = tails.block_devices(NETLIST, "block", "xblk", NODES)
    probes = tails.Probes()
    plan = tails.block_probes("block", devices, "ib_x", probes)
    text = "\n".join(probes.lines)
    for path in ("xblk.xmd", "xblk.xmt", "xblk.xms", "xblk.xmr", "xblk.xmf"):
        assert tails.current_vector(path) in probes.saves
    assert "v(n) - v(p)" in text and "v(p) - v(n)" in text
    assert set(plan["switches"]) == {"g", "en"}
    assert set(plan["npn"]) == {"xblk.xq1", "xblk.xq2", "xblk.xq3"}


def test_probes_fail_without_npn():
    devices = [d for d in tails.block_devices(NETLIST, "block", "xblk", NODES) if d.model != "npn13g2"]
    with pytest.raises(MeasureError):
        tails.block_probes("block", devices, "ib_x", tails.Probes())


def test_block_figures_read_measures_and_fail_on_a_missing_one():
    devices = tails.block_devices(NETLIST, "block", "xblk", NODES)
    probes = tails.Probes()
    plan = tails.block_probes("block", devices, "ib_x", probes)
    values = {f"{plan['diode']}_avg": 200e-6}
    currents = {"xblk.xmt": 0.95e-3, "xblk.xms": 0.1e-3, "xblk.xmr": 25e-6, "xblk.xmf": 50e-6}
    values.update({f"{label}_avg": currents[d] for d, label in plan["currents"].items()})
    values.update({f"{label}_avg": 2.5 for label in plan["switches"].values()})
    values.update({f"{label}_max": 0.1 * (i + 1) for i, label in enumerate(plan["npn"].values())})
    line, tails_found, sinks, vbc = tails.block_figures(plan, values, 2.5)
    assert line == 200e-6
    assert tails_found["xblk.xmt+xblk.xms (xblk.ta)"] == pytest.approx(100 * (1.05 / 1.10 - 1))
    assert sinks["xblk.xmr (xblk.r)"] == pytest.approx(0.0)
    assert sorted(vbc.values()) == pytest.approx([0.1, 0.2, 0.3])
    del values[f"{plan['diode']}_avg"]
    with pytest.raises(spice.SimulationError):
        tails.block_figures(plan, values, 2.5)


def test_wake_time_of_a_first_order_rise():
    t = np.arange(0, 100e-9, 5e-12)
    tau, start = 5e-9, 15e-9
    ripple = 0.02e-3 * np.sin(2 * np.pi * 1e9 * t)
    current = np.where(t < start, 0.0, 1e-3 * (1 - np.exp(-(t - start) / tau))) + ripple
    # the period mean reaches 1% at tau ln(100), less half a period of averaging
    assert tails.wake_time(t, current, 1e-3, start) == pytest.approx(tau * np.log(100), abs=0.7e-9)
    slow = np.where(t < start, 0.0, 1e-3 * (1 - np.exp(-(t - start) / (2 * tau))))
    assert tails.wake_time(t, slow, 1e-3, start) == pytest.approx(2 * tau * np.log(100), abs=0.7e-9)
    with pytest.raises(MeasureError):
        tails.wake_time(t, 0.5 * slow, 1e-3, start)
    with pytest.raises(MeasureError):
        tails.wake_time(t, np.full(t.size, 1e-3), 1e-3, start)
