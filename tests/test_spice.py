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
