"""Unit tests of the bench CPU table"""

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_cpu  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench_cpu"
START = 1.8e9

# wall seconds of the runs that print no CPU
WALL = {("divider", "tt"): 90, ("divider", "ss"): 150, ("divider", "ff"): 60,
        ("tdc", "tt"): 66, ("tdc", "tt_sample_1"): 30, ("tdc", "tt_sample_2"): 42}


def copy_case(tmp_path, name):
    """A copy of a case whose command files are written at START and every other file a run's wall time later."""
    out = tmp_path / name
    shutil.copytree(CASES / name, out)
    for run in (out / "spec").glob("*/*"):
        wall = WALL.get((run.parent.name, run.name), 0)
        for path in run.iterdir():
            moment = START if path.name.endswith(".cmd") else START + wall
            os.utime(path, (moment, moment))
    return out


def test_printed_cpu_is_summed_and_wall_time_fills_the_rest(tmp_path):
    rows = {row["bench"]: row for row in bench_cpu.table(copy_case(tmp_path, "good"))}
    loop = rows["loop"]
    assert loop["measures"] == {"cpu"}
    assert loop["tt"] == pytest.approx(3.67 + 16.10 + 14.50)
    assert loop["ss"] == pytest.approx(3.30 + 18.00 + 15.25)
    assert loop["ff"] == pytest.approx(4.00 + 20.00 + 16.00)
    divider = rows["divider"]
    assert divider["measures"] == {"wall"}
    assert (divider["tt"], divider["ss"], divider["ff"]) == pytest.approx((1.5, 2.5, 1.0))
    tdc = rows["tdc"]
    assert tdc["tt"] == pytest.approx(1.1)
    assert tdc["samples"] == pytest.approx(1.2)
    assert tdc["runs"] == 3


def test_rows_come_longest_first(tmp_path):
    rows = bench_cpu.table(copy_case(tmp_path, "good"))
    assert [row["bench"] for row in rows] == ["loop", "divider", "tdc"]
    text = bench_cpu.render(rows)
    assert text.splitlines()[1].split()[:2] == ["loop", "3"]
    assert text.splitlines()[-1].split()[-1] == f"{sum(row['total'] for row in rows):.1f}"


def test_garbled_cpu_figure_fails(tmp_path, capsys, monkeypatch):
    out = copy_case(tmp_path, "garbled")
    with pytest.raises(bench_cpu.TableError, match="cpu_min_settle is not a number"):
        bench_cpu.table(out)
    monkeypatch.setattr(sys, "argv", ["bench_cpu.py", str(out)])
    assert bench_cpu.main() == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("remove", ["spec/divider/ss/run.log", "spec/loop/ff/command.log.cmd", "spec"])
def test_missing_input_fails(tmp_path, remove):
    out = copy_case(tmp_path, "good")
    target = out / remove
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    with pytest.raises(bench_cpu.TableError):
        bench_cpu.table(out)


def test_run_folder_without_runs_fails(tmp_path):
    out = copy_case(tmp_path, "good")
    (out / "spec" / "counter").mkdir()
    with pytest.raises(bench_cpu.TableError, match="no run folders"):
        bench_cpu.table(out)
