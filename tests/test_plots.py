# =============================================================================
# test_plots.py      view of a plotted run
# =============================================================================
import pytest

from bpdsm import plots

CELLS = """* comparator, extracted by Magic
.subckt comparator a b
XQ1 a b b npn13G2
.ends
* dac, extracted by Magic
.subckt dac a b
XQ1 a b b npn13G2
.ends
* summer
.subckt summer a b
XQ1 a b b npn13G2
.ends
.subckt core a b
xsum a b summer
xcmp a b comparator
.ends
"""


def test_view_names_the_extracted_cells_that_the_deck_places(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    deck = tmp_path / "loop.sp"
    deck.write_text(f"* loop\n.include {cells}\nxcore p n core\n.end\n")
    assert plots.view(deck) == "extracted comparator"
    deck.write_text(f"* tank\n.include {cells}\nxsum p n summer\n.end\n")
    assert plots.view(deck) == "schematic"
    deck.write_text(f"* both\n.include {cells}\nxcore p n core\nxd p n dac\n.end\n")
    assert plots.view(deck) == "extracted comparator and dac"


def test_view_without_a_deck_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.view(tmp_path / "missing.sp")
