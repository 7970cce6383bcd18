# =============================================================================
# test_latchup.py      known answers for the latch-up distance of a layout
# =============================================================================
import math

import klayout.db as db
import pytest

from bpdsm import latchup
from bpdsm.latchup import LatchupError


def write_gds(path, boxes, top="top"):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def nplus(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


# a finger 30 um long with a tie beside its foot: the kit's deck passes it, as
# part of the finger lies near the tie, but its far corner is 29.07 um away
FINGER = nplus(0, 0, 1, 30) + tie(-2, 0, -1, 1)
FINGER_UM = math.hypot(1.0 + 1.0, 30.0 - 1.0)


def test_long_finger_is_measured_at_its_far_end(tmp_path):
    path = write_gds(tmp_path / "finger.gds", FINGER)
    distance = latchup.worst_distance(path)
    assert FINGER_UM - 0.006 <= distance <= FINGER_UM + 0.05
    parts = latchup.far_parts(path, 20.0)
    assert len(parts) == 1
    x1, y1, x2, y2 = parts[0]
    assert (x1, x2, y2) == (0.0, 1.0, 30.0)
    assert 17.0 < y1 < 22.0


def test_gap_of_eleven_um_reads_eleven(tmp_path):
    path = write_gds(tmp_path / "gap.gds", nplus(0, 0, 1, 1) + tie(12, 0, 13, 1))
    assert latchup.worst_distance(path) == pytest.approx(12.0, abs=0.02)
    path = write_gds(tmp_path / "gap_west.gds", nplus(0, 0, 1, 1) + tie(-11, 0, -10, 1))
    assert latchup.worst_distance(path) == pytest.approx(11.0, abs=0.02)


def test_shapes_in_nwell_are_neither_nplus_nor_ties(tmp_path):
    # N+ Activ in NWell far off, and P+ Activ in NWell beside the far end
    extra = (nplus(200, 0, 201, 1) + [(latchup.NWELL, 199, -1, 202, 2)]
             + tie(2, 29, 3, 30) + [(latchup.NWELL, 1.5, 28.5, 3.5, 30.5)])
    path = write_gds(tmp_path / "nwell.gds", FINGER + extra)
    assert latchup.worst_distance(path) == pytest.approx(FINGER_UM, abs=0.05)


def test_tie_at_the_far_end_halves_the_reach(tmp_path):
    path = write_gds(tmp_path / "two_ties.gds", FINGER + tie(-2, 29, -1, 30))
    assert latchup.worst_distance(path) == pytest.approx(math.hypot(2.0, 14.0), abs=0.05)
    assert latchup.far_parts(path, 20.0) == []


def test_verdict_does_not_depend_on_the_order_of_layouts(tmp_path, capsys):
    far = write_gds(tmp_path / "far.gds", FINGER)
    near = write_gds(tmp_path / "near.gds", nplus(0, 0, 1, 1) + tie(-2, 0, -1, 1))
    assert latchup.main([near]) == 0
    assert latchup.main([far, near]) == 1
    assert latchup.main([near, far]) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL") == 2 and out.count("beyond 20 um") == 2


def test_missing_or_garbled_layouts_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    cases = {
        "missing": str(tmp_path / "none.gds"),
        "garbled": str(garbled),
        "no activ": write_gds(tmp_path / "empty.gds", [(latchup.NWELL, 0, 0, 5, 5)]),
        "no nplus": write_gds(tmp_path / "ties.gds", tie(0, 0, 1, 1)),
        "no tie": write_gds(tmp_path / "bare.gds", nplus(0, 0, 1, 1)),
    }
    for name, path in cases.items():
        with pytest.raises(LatchupError):
            latchup.worst_distance(path)
        assert latchup.main([path]) == 1, name
    with pytest.raises(LatchupError):
        latchup.worst_distance(write_gds(tmp_path / "named.gds", FINGER), top="nocell")
    assert latchup.main([]) == 2


def test_rule_value_comes_from_the_kit():
    assert latchup.rule_value_um() == 20.0
    with pytest.raises(LatchupError):
        latchup.rule_value_um("/nonexistent/nokit")
