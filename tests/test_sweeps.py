# =============================================================================
# test_sweeps.py      parameters of the model sweeps
# =============================================================================
from dataclasses import replace

import pytest

from bpdsm import model, sweeps


def test_design_values_without_arguments():
    p, rest = sweeps.parameters([])
    assert p == model.LoopParameters() and rest == []


def test_json_then_overrides(tmp_path):
    path = tmp_path / "corner.json"
    model.to_json(replace(model.LoopParameters(), q=131.0, f0=249.3e6), path)
    p, rest = sweeps.parameters(["--json", str(path), "offset=2e-3", "t_d2=None", "doc/plots"])
    assert (p.q, p.f0, p.offset, p.t_d2) == (131.0, 249.3e6, 2e-3, None)
    assert rest == ["doc/plots"]


@pytest.mark.parametrize("arguments", [["gain=2"], ["--json"], ["t_d=2e-9"], ["q=high"]])
def test_bad_arguments_fail(arguments):
    with pytest.raises((SystemExit, ValueError)):
        sweeps.parameters(arguments)
