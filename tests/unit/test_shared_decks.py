"""Unit tests of the decks shared by the benches of one sign-off run"""

import multiprocessing
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "loop"))
import shared_decks  # noqa: E402


def fake_runner(deck, folder, name):
    """Stands in for ngspice: writes the deck, a log and one output file, and counts its runs."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.log").write_text(f"ran {name}\nf_ghz = 3.6\n")
    (folder / f"{name}_waves.txt").write_text("0 0\n1 1\n")
    with open(folder.parent / "runs.txt", "a") as runs:
        runs.write(f"{folder.name}\n")
    time.sleep(0.3)
    return (folder / f"{name}.log").read_text(), 12.0


def bench_folder(root, bench, corner="tt"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def deck_for(folder, header_text="* tt\n.param vdd=1.2\n"):
    header = folder / "header.spice"
    header.write_text(header_text)
    return f"* deck\n.include {header}\n.include {folder}/cells.spice\nvdd vdd 0 1.2\n.end\n"


def test_second_bench_takes_the_first_run_and_no_cpu(tmp_path, monkeypatch):
    first, second = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    # signoff heads each bench's netlist with a comment that names the bench, which ngspice ignores
    for folder in (first, second):
        (folder / "cells.spice").write_text(f"* The cells of bench {folder.parent.name}\n.subckt tdc a b\n  * a note\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    text, cpu = shared_decks.run(deck_for(first), first, "tdc", fake_runner)
    assert cpu == 12.0 and "f_ghz" in text
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    text, cpu = shared_decks.run(deck_for(second), second, "tdc", fake_runner)
    assert cpu == 0.0 and "f_ghz" in text
    assert (second / "tdc_waves.txt").read_text() == "0 0\n1 1\n"
    assert str(first.resolve()) in (second / "tdc.shared").read_text()
    # The second bench's folder keeps its own deck, with its own paths
    assert str(second) in (second / "tdc.sp").read_text()
    runs = [line for path in tmp_path.glob("spec/*/runs.txt") for line in path.read_text().split()]
    assert runs == ["tt"]


def test_changed_included_file_or_key_file_is_another_deck(tmp_path, monkeypatch):
    first, second = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    (first / "cells.spice").write_text(".subckt tdc a b\n.ends\n")
    (second / "cells.spice").write_text(".subckt tdc a b c\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    assert shared_decks.run(deck_for(first), first, "tdc", fake_runner)[1] == 12.0
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    assert shared_decks.run(deck_for(second), second, "tdc", fake_runner)[1] == 12.0

    # Same deck and cells, but a key file beside the deck differs
    third = bench_folder(tmp_path, "loop_check")
    (third / "cells.spice").write_text(".subckt tdc a b c\n.ends\n")
    (third / "params.svh").write_text("localparam real FCW = 30.1;\n")
    (second / "params.svh").write_text("localparam real FCW = 30.2;\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(third))
    assert shared_decks.run(deck_for(third), third, "tdc", fake_runner, [third / "params.svh"])[1] == 12.0
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    assert shared_decks.run(deck_for(second), second, "tdc", fake_runner, [second / "params.svh"])[1] == 12.0
    fourth = bench_folder(tmp_path, "loop", "ss")
    (fourth / "cells.spice").write_text(".subckt tdc a b c\n.ends\n")
    (fourth / "params.svh").write_text("localparam real FCW = 30.1;\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(fourth))
    assert shared_decks.run(deck_for(fourth), fourth, "tdc", fake_runner, [fourth / "params.svh"])[1] == 0.0


def test_other_seed_in_the_header_is_another_deck(tmp_path, monkeypatch):
    first, second = bench_folder(tmp_path, "tdc", "tt_sample_1"), bench_folder(tmp_path, "tdc", "tt_sample_2")
    for folder in (first, second):
        (folder / "cells.spice").write_text(".subckt tdc a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    shared_decks.run(deck_for(first, "* tt\n.option seed=2\n"), first, "tdc", fake_runner)
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    assert shared_decks.run(deck_for(second, "* tt\n.option seed=3\n"), second, "tdc", fake_runner)[1] == 12.0


def test_outside_a_sign_off_run_every_deck_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = tmp_path / "pushing_split"
    folder.mkdir()
    (folder / "cells.spice").write_text("")
    deck = deck_for(folder)
    assert shared_decks.run(deck, folder, "tdc", fake_runner)[1] == 12.0
    assert shared_decks.run(deck, folder, "tdc", fake_runner)[1] == 12.0
    assert not (tmp_path / "shared_decks").exists()


def failing_runner(deck, folder, name):
    raise RuntimeError("ngspice failed")


def test_a_failed_run_is_not_published(tmp_path, monkeypatch):
    first, second = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    for folder in (first, second):
        (folder / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    with pytest.raises(RuntimeError):
        shared_decks.run(deck_for(first), first, "tdc", failing_runner)
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    assert shared_decks.run(deck_for(second), second, "tdc", fake_runner)[1] == 12.0


def concurrent_bench(folder, queue):
    import os
    os.environ["SIGNOFF_DIR"] = str(folder)
    queue.put((folder.parent.name, shared_decks.run(deck_for(folder), folder, "tdc", fake_runner)[1]))


def test_benches_asking_at_once_run_the_deck_once(tmp_path):
    folders = [bench_folder(tmp_path, bench) for bench in ("model", "loop", "loop_check")]
    for folder in folders:
        (folder / "cells.spice").write_text(".subckt tdc a b\n.ends\n")
    queue = multiprocessing.Queue()
    processes = [multiprocessing.Process(target=concurrent_bench, args=(folder, queue)) for folder in folders]
    for process in processes:
        process.start()
    for process in processes:
        process.join(30)
        assert process.exitcode == 0
    cpus = sorted(queue.get(timeout=5)[1] for _ in folders)
    assert cpus == [0.0, 0.0, 12.0]
    runs = [line for path in tmp_path.glob("spec/*/runs.txt") for line in path.read_text().split()]
    assert len(runs) == 1
