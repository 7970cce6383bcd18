# =============================================================================
# test_costs.py      CPU time table of the bench runs
# =============================================================================
import pytest

from bpdsm import costs


def test_table_groups_runs_by_bench(tmp_path):
    for corner, text in (("tt", "trim 10.5\nswing 2.5\n"), ("fast_hot", "trim 20.0\n")):
        folder = tmp_path / "bpdsm" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "cpu.txt").write_text(text)
    held = tmp_path / "bpdsm" / "spec" / "model" / "tt" / "tt_27c_2v5"
    held.mkdir()
    (held / "cpu.txt").write_text("ramp 4.0\n")
    found = costs.table(tmp_path)
    seconds, runs, folders = found[("bpdsm", "spec", "model")]
    assert seconds == pytest.approx(37.0) and runs == 4 and folders == {"tt", "fast_hot"}


def test_garbled_cpu_file_fails(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("trim ten\n")
    with pytest.raises(ValueError):
        costs.read(path)
    path.write_text("trim\n")
    with pytest.raises(ValueError):
        costs.read(path)
