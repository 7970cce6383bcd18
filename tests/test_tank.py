# =============================================================================
# test_tank.py      known answers for the tank measurements
# =============================================================================
import numpy as np
import pytest

from bpdsm import spice, tank
from bpdsm.measure import MeasureError

FREQ = 250e6
TAU = 200e-9


def ring(start=0.065, tau=TAU, squeeze=8.0, stop=1e-6):
    times = np.arange(0, stop, 50e-12)
    envelope = start * np.exp(-times / tau)
    voltage = envelope * np.cos(2 * np.pi * FREQ * times)
    # in-phase conductance falls as 1 - squeeze * A^2, plus a capacitive current
    current = (-6.4e-3 * (1 - squeeze * envelope ** 2) * voltage
               - 2e-12 * 2 * np.pi * FREQ * envelope * np.sin(2 * np.pi * FREQ * times))
    return times, voltage, current


def test_compression_known_answer():
    frequency, q_level, q_small, drop = tank.compression(*ring())
    assert frequency == pytest.approx(FREQ, rel=1e-3)
    assert q_level == pytest.approx(np.pi * FREQ * TAU, rel=0.01)
    assert q_small == pytest.approx(np.pi * FREQ * TAU, rel=0.01)
    # 8 * 0.05^2 = 2%, less the small part left at the end of the ring
    assert drop == pytest.approx(0.02, abs=0.001)


def test_compression_sign_and_size():
    assert tank.compression(*ring(squeeze=16.0))[3] == pytest.approx(0.04, abs=0.002)
    assert tank.compression(*ring(squeeze=-8.0))[3] == pytest.approx(-0.02, abs=0.001)
    assert tank.compression(*ring(tau=2 * TAU, stop=2e-6))[1] == pytest.approx(
        2 * np.pi * FREQ * TAU, rel=0.01)


def test_compression_needs_a_decaying_ring_through_the_level():
    with pytest.raises(MeasureError):
        tank.compression(*ring(start=0.04))
    with pytest.raises(MeasureError):
        tank.compression(*ring(tau=-TAU, start=0.001))
    with pytest.raises(MeasureError):
        tank.compression(*ring(stop=0.2e-6))
    times, voltage, current = ring()
    with pytest.raises(MeasureError):
        tank.compression(times, voltage, current[:-1])
    voltage[100] = np.nan
    with pytest.raises(MeasureError):
        tank.compression(times, voltage, current)


def test_ring_frequency_needs_cycles():
    times = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        tank.ring_frequency(times, np.cos(2 * np.pi * FREQ * times))


RAW = """Title: tank start point
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	temp-sweep	temperature
	1	v(tankp)	voltage
	2	v(n.xres.xm2.nsg13_hv_nmos#di)	voltage
	3	v(xres.tl)	voltage
	4	i(vdda)	current
Values:
 0	2.700000e+01
	2.49
	0.4
	1.3
	-1e-2

 1	-4.000000e+01
	2.494
	0.41
	1.38
	-1.1e-2

"""


def test_nodesets_take_the_last_point(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    assert tank.nodesets(path) == [".nodeset v(tankp)=2.494", ".nodeset v(xres.tl)=1.38"]


def test_nodesets_leave_out_moving_nodes(tmp_path):
    path = tmp_path / "ramp.raw"
    path.write_text(RAW)
    assert tank.nodesets(path, 5e-3) == [".nodeset v(tankp)=2.494"]
    assert tank.nodesets(path, 0.1) == tank.nodesets(path)
    path.write_text(RAW.replace("2.494", "2.487"))
    assert tank.nodesets(path, 5e-3) == [".nodeset v(tankp)=2.487"]
    with pytest.raises(spice.SimulationError):
        tank.nodesets(path, 1e-3)


def test_raw_points_read_every_point(tmp_path):
    path = tmp_path / "ramp.raw"
    path.write_text(RAW)
    names, values = tank.raw_points(path)
    assert names[:2] == ["temp-sweep", "v(tankp)"]
    assert values.shape == (2, 5)
    assert values[:, 0].tolist() == [27.0, -40.0] and values[1, 4] == -1.1e-2


def test_nodesets_fail_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        tank.nodesets(tmp_path / "none.raw")
    path = tmp_path / "settle.raw"
    path.write_text(RAW.replace("Values:", "Numbers:"))
    with pytest.raises(spice.SimulationError):
        tank.nodesets(path)
    path.write_text(RAW.replace("1.38", "nan"))
    with pytest.raises(spice.SimulationError):
        tank.nodesets(path)
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(spice.SimulationError):
        tank.nodesets(path)
    path.write_text(RAW.replace("\t0.41\n", ""))
    with pytest.raises(spice.SimulationError):
        tank.nodesets(path)
    path.write_text(RAW.replace("2.494", "2.4.94"))
    with pytest.raises(spice.SimulationError):
        tank.nodesets(path)


BENCH = """vdda  vdda  0 {vdd}
vbsup vbsup 0 {vdd}
vct0 ct0 0 {c0 * vdd}
xres tankp tankn ib_res vdda ct0 resonator
"""


def test_ramped_sources_rise_from_zero():
    text = tank.ramped(BENCH, ("vdda", "vct0"))
    assert text.splitlines() == ["vdda  vdda  0 pwl(0 0 {t_ramp} {vdd})", "vbsup vbsup 0 {vdd}",
                                 "vct0 ct0 0 pwl(0 0 {t_ramp} {c0 * vdd})",
                                 "xres tankp tankn ib_res vdda ct0 resonator"]


def test_ramped_needs_one_dc_line_per_source():
    with pytest.raises(spice.SimulationError):
        tank.ramped(BENCH, ("vct1",))
    with pytest.raises(spice.SimulationError):
        tank.ramped(BENCH + "vdda  vdda2 0 {vdd}\n", ("vdda",))
    with pytest.raises(spice.SimulationError):
        tank.ramped(BENCH.replace("{vdd}", "pwl(0 0 1n {vdd})"), ("vdda",))


def test_every_tank_bench_source_ramps():
    text = tank.ramped(tank.TANK[0])
    assert text.count("pwl(0 0 {t_ramp}") == len(tank.RAMPED)


class Corner:
    name, vdd, temp, vddl = "tt", 2.5, 27.0, 1.2


def test_held_corner_rewrites_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models mos_tt\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n")
    corner = Corner()
    corner.folder = tmp_path
    corner.header = [f".include {header}", ".include cells.spice"]
    held = tank.HeldCorner(corner, -40, 2.75)
    assert held.name == "tt_m40c_2v75"
    text = (held.folder / "header.spice").read_text()
    assert ".temp -40\n" in text and ".param vdd=2.75\n" in text and ".param vddl=1.2" in text
    assert ".temp 27" not in text and "vdd=2.5" not in text
    assert held.header[1] == ".include cells.spice"
    assert "klu" not in held.options
    assert held.run_options[0] == held.options and len(set(held.run_options)) == 4
    assert tank.HeldCorner(corner, 85, 2.25).name == "tt_85c_2v25"


def test_held_corner_refuses_a_header_without_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=2.5\n")
    corner = Corner()
    corner.folder = tmp_path
    corner.header = [f".include {header}", ".include cells.spice"]
    with pytest.raises(spice.SimulationError):
        tank.HeldCorner(corner, -40, 2.75)



def test_codes_group_by_gtrim_in_order():
    groups = tank.by_gtrim([(7, 3), (0, 0), (15, 3), (7, 0), (2, 7)])
    assert list(groups) == [3, 0, 7]
    assert groups[3] == [(0, (7, 3)), (2, (15, 3))]
    assert groups[0] == [(1, (0, 0)), (3, (7, 0))]
    assert groups[7] == [(4, (2, 7))]


def test_codes_outside_the_trims_fail():
    for code in [(16, 0), (0, 8), (-1, 3)]:
        with pytest.raises(spice.SimulationError):
            tank.by_gtrim([(7, 3), code])
    with pytest.raises(ValueError):
        tank.by_gtrim([(7, 3, 1)])
