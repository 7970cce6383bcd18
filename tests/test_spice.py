# =============================================================================
# test_spice.py      netlist walk and ngspice output readers
# =============================================================================
import numpy as np
import pytest

from bpdsm import spice

NETLIST = """
.subckt pair a b vss
XQ1 a b e1 vss npn13G2 Nx=2
XM1 e1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt top p n vss
xleft p n vss pair
xright n p
+ vss pair
XR1 p n vss rppd w=1u l=2u m=1 b=0
.ends top
"""


def test_devices_resolve_hierarchical_nodes():
    found = list(spice.devices(NETLIST, "top", ["npn13g2", "sg13_lv_nmos"], "xcore", ["tp", "tn", "0"]))
    assert ("xcore.xleft.xq1", "npn13g2", ["tp", "tn", "xcore.xleft.e1", "0"]) in found
    # the right copy has its ports swapped
    assert ("xcore.xright.xq1", "npn13g2", ["tn", "tp", "xcore.xright.e1", "0"]) in found
    assert ("xcore.xright.xm1", "sg13_lv_nmos", ["xcore.xright.e1", "tp", "0", "0"]) in found
    assert len(found) == 4


def test_devices_port_count_must_match():
    with pytest.raises(spice.SimulationError):
        list(spice.devices(NETLIST, "top", ["npn13g2"], "xcore", ["tp", "tn"]))
    with pytest.raises(spice.SimulationError):
        list(spice.devices(NETLIST, "nosuchcell", ["npn13g2"], "xcore", []))


def test_measures_reads_name_value_lines():
    log = "reff = 4.4352808265e+02\nidda_ua              =  8.1e-01 at=  1e-09\nnoise text\n"
    assert spice.measures(log) == {"reff": pytest.approx(443.528), "idda_ua": pytest.approx(0.81)}


def test_read_wrdata_checks_columns(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([np.arange(4), np.ones(4), 2 * np.ones(4)]))
    data = spice.read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [2.0] * 4
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt", ["a"])


# -----------------------------------------------------------------------------
# Runs shared between benches
# -----------------------------------------------------------------------------
CELLS = """
.subckt divider a b vss
R1 a b 1k
R2 b vss 1k
.ends
.subckt unused a vss
R1 a vss 5k
.ends
"""


def _deck(cells_path, seed=1, top="xd in out 0 divider"):
    return "\n".join(["* divider", f".option seed={seed}", f".include {cells_path}",
                      "vin in 0 dc 1", top, ".control", "op", "let v2 = v(out)",
                      "wrdata out.txt v2", ".endc", ".end", ""])


def test_deck_key_follows_the_circuit_that_is_placed(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text(CELLS)
    second.write_text(CELLS.replace("R1 a vss 5k", "R1 a vss 7k") + "* a comment\n")
    # a cell that no instance places, a comment and the include's path do not count
    assert spice.deck_key(_deck(first)) == spice.deck_key(_deck(second))
    # the seed and the placed cell do
    assert spice.deck_key(_deck(first)) != spice.deck_key(_deck(first, seed=2))
    second.write_text(CELLS.replace("R2 b vss 1k", "R2 b vss 2k"))
    assert spice.deck_key(_deck(first)) != spice.deck_key(_deck(second))
    with pytest.raises(spice.SimulationError):
        spice.deck_key(_deck(tmp_path / "missing.spice"))
    # a relative include is read from the run folder, as ngspice reads it
    assert spice.deck_key(_deck("b.spice"), tmp_path) == spice.deck_key(_deck(second))
    with pytest.raises(spice.SimulationError):
        spice.deck_key(_deck("b.spice"), tmp_path / "elsewhere")


def test_run_reuses_a_kept_run_only_for_the_same_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("BPDSM_MEMO", str(tmp_path / "memo"))
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    spice.run(_deck(cells), tmp_path / "one", "div")
    assert not (tmp_path / "one" / "div.memo").exists()
    spice.run(_deck(cells), tmp_path / "two", "div")
    assert (tmp_path / "two" / "div.memo").exists()
    assert (tmp_path / "two" / "out.txt").read_text() == (tmp_path / "one" / "out.txt").read_text()
    # half of 1 V: the kept output is the divider's, not some other run's
    assert spice.read_wrdata(tmp_path / "two" / "out.txt", ["v2"])["v2"][0] == pytest.approx(0.5)
    cells.write_text(CELLS.replace("R2 b vss 1k", "R2 b vss 3k"))
    spice.run(_deck(cells), tmp_path / "three", "div")
    assert not (tmp_path / "three" / "div.memo").exists()
    assert spice.read_wrdata(tmp_path / "three" / "out.txt", ["v2"])["v2"][0] == pytest.approx(0.75)


def test_a_kept_failure_fails_again(tmp_path, monkeypatch):
    monkeypatch.setenv("BPDSM_MEMO", str(tmp_path / "memo"))
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    broken = _deck(cells, top="xd in out 0 nosuchcell")
    for folder in ("one", "two"):
        with pytest.raises(spice.SimulationError):
            spice.run(broken, tmp_path / folder, "div")
