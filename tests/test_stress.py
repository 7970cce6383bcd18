# =============================================================================
# test_stress.py      device census and stress probes
# =============================================================================
from collections import Counter

import pytest

from bpdsm import spice, stress
from bpdsm.measure import MeasureError

NETLIST = """
.subckt shifter in out vddl vdda vss
XMLP out in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt pair a b vdda vss
XQ1 a b e1 vss npn13G2 Nx=2
XQ2 b a e1 vss npn13G2 Nx=2
XR1 e1 vss vss rppd w=1u l=2u m=1 b=0
.ends
.subckt top p n en vdda vddl vss
xpair p n vdda vss pair
xls1 en on vddl vdda vss shifter
xls2 en on2 vddl vdda vss shifter
.ends
"""
PINS = ["tp", "tn", "en", "vdda", "vddl", "0"]


def test_census_counts_each_cell_and_the_whole():
    counts = stress.census(NETLIST, "top")
    assert counts["pair"] == {"npn13g2": 2, "rppd": 1}
    assert counts["shifter"] == {"sg13_lv_pmos": 1, "sg13_lv_nmos": 1}
    total = stress.totals(counts, NETLIST, "top")
    # the shifter is placed twice
    assert total["sg13_lv_pmos"] == 2 and total["npn13g2"] == 2


def test_census_refuses_an_unknown_model():
    text = NETLIST.replace("XQ2 b a e1 vss npn13G2 Nx=2", "XQ2 b a e1 vss npn13G2l Nx=2")
    with pytest.raises(spice.SimulationError, match="npn13g2l"):
        stress.census(text, "top")


def test_probes_cover_every_device_and_terminal_pair():
    lines, labels, found = stress.probes(NETLIST, "top", "xcore", PINS, start=1e-9)
    assert found == {"npn13g2": 2, "sg13_lv_pmos": 2, "sg13_lv_nmos": 2}
    # one vce per npn; lv: 4 terminals give 6 pairs, less the pairs that share a node
    kinds = [kind for _, kind in labels.values()]
    assert kinds.count("vce") == 2
    assert "let s0 = v(tp) - v(xcore.xpair.e1)" in lines
    assert any("from=1e-09" in line for line in lines)
    stress.check_counts(found, stress.totals(stress.census(NETLIST, "top"), NETLIST, "top"))


def test_probes_fail_without_lv_devices_or_npn():
    no_lv = NETLIST.replace("xls1 en on vddl vdda vss shifter\n", "").replace(
        "xls2 en on2 vddl vdda vss shifter\n", "")
    with pytest.raises(spice.SimulationError, match="sg13_lv"):
        stress.probes(no_lv, "top", "xcore", PINS)
    no_npn = NETLIST.replace("xpair p n vdda vss pair\n", "")
    with pytest.raises(spice.SimulationError, match="npn13G2"):
        stress.probes(no_npn, "top", "xcore", PINS)


def test_check_counts_catches_a_missed_instance():
    with pytest.raises(spice.SimulationError, match="1 of 2"):
        stress.check_counts({"npn13g2": 1, "sg13_lv_pmos": 2, "sg13_lv_nmos": 2},
                            {"npn13g2": 2, "sg13_lv_pmos": 2, "sg13_lv_nmos": 2})


def test_figures_pick_the_worst_in_both_orders():
    labels = {"s0": ("xq1", "vce"), "s1": ("xq2", "vce"), "s2": ("xm1", "pair")}
    low_first = {"s0_max": 1.1, "s1_max": 1.4, "s2_max": 0.2, "s2_min": -1.25}
    (npn, vce), (lv_path, lv) = stress.figures(low_first, labels)
    assert vce == 1.4 and npn.startswith("xq2")
    # a negative swing counts by its size
    assert lv == 1.25
    high_first = {"s0_max": 1.4, "s1_max": 1.1, "s2_max": 1.3, "s2_min": -0.1}
    (npn, vce), (_, lv) = stress.figures(high_first, labels)
    assert vce == 1.4 and npn.startswith("xq1") and lv == 1.3


def test_figures_fail_on_a_missing_measure():
    labels = {"s0": ("xq1", "vce"), "s1": ("xm1", "pair")}
    with pytest.raises(MeasureError):
        stress.figures({"s0_max": 1.0, "s1_max": 0.5}, labels)
    with pytest.raises(MeasureError):
        stress.figures({"s0_max": 1.0}, {"s0": ("xq1", "vce")})


def test_transistors_count_npn_and_mos_only():
    total = Counter({"npn13g2": 106, "sg13_hv_nmos": 300, "sg13_lv_pmos": 40, "sg13_lv_nmos": 33,
                     "rppd": 90, "cap_cmim": 20})
    assert stress.transistors(total) == 479
    assert stress.transistors(Counter()) == 0

