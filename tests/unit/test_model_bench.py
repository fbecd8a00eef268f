"""Unit tests of the model bench's inputs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench with its own decks and the model build left out, up to the block measurements."""
    monkeypatch.setattr(model.loop, "environment", lambda: {
        "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"})
    monkeypatch.setattr(model, "build_model", lambda: None)
    monkeypatch.setattr(model, "dco_points", lambda env, folder: ({(16, 8, 32): 3.6}, 0.0))
    start = {"start_s": 0.5e-6, "settle_s": 0.75e-6, "curve": [(0.5e-6, 4000.0), (1e-6, 0.0)]}
    monkeypatch.setattr(model, "dco_start", lambda env, folder, points: (start, 0.0))
    tdc = {"tdc_step_ps": 12.0, "tdc_zero_ps": 226.0, "tdc_cal_zero_ps": -30.0, "tdc_dither_0_ps": 3.5, "tdc_dither_1_ps": 6.0}
    monkeypatch.setattr(model, "tdc_figures", lambda env, vdd, folder: (dict(tdc), 0.0))
    return tmp_path


def stops(capsys):
    with pytest.raises(SystemExit) as stopped:
        model.entry()
    assert stopped.value.code == 1
    return capsys.readouterr().err


def test_a_missing_pushing_module_stops_the_bench(bench, monkeypatch, capsys):
    monkeypatch.setattr(model, "PUSHING", bench / "pushing.py")
    assert "pushing.py is missing" in stops(capsys)


def test_a_missing_noise_module_stops_the_bench(bench, monkeypatch, capsys):
    monkeypatch.setattr(model, "PUSHING", CASES / "pushing_complete.py")
    monkeypatch.setattr(model, "DCO_NOISE", bench / "dco_noise.py")
    assert "dco_noise.py is missing" in stops(capsys)


def test_a_missing_figure_stops_the_bench(bench, monkeypatch, capsys):
    monkeypatch.setattr(model, "PUSHING", CASES / "pushing_without_dco.py")
    error = stops(capsys)
    assert "gives no dco_push_mhz_per_v" in error
    assert not (bench / "model.params").exists()


def test_a_missing_tdc_noise_module_stops_the_bench(bench, monkeypatch, capsys):
    monkeypatch.setattr(model, "PUSHING", CASES / "pushing_complete.py")
    monkeypatch.setattr(model, "block_figures", lambda path, function, names, *arguments:
                        {"pn_1m_dbc": -113.0} if path == model.DCO_NOISE else model.load_module(path).measure(*arguments))
    monkeypatch.setattr(model, "TDC_NOISE", bench / "tdc_noise.py")
    assert "tdc_noise.py is missing" in stops(capsys)


def test_a_figure_that_is_not_a_number_is_refused(tmp_path):
    module = tmp_path / "noise_nan.py"
    module.write_text('def estimate(env, folder):\n    return {"pn_1m_dbc": float("nan")}\n')
    with pytest.raises(model.ModelError, match="gives no pn_1m_dbc"):
        model.block_figures(module, "estimate", ["pn_1m_dbc"], {}, tmp_path)


def test_a_model_figure_that_crevo_chip_withholds_is_named_and_left_unprinted(tmp_path, monkeypatch, bench, capsys):
    monkeypatch.setattr(model, "PUSHING", CASES / "pushing_complete.py")
    monkeypatch.setattr(model, "DCO_NOISE", CASES / "noise_complete.py")
    monkeypatch.setattr(model, "tdc_noise", lambda env, folder, tdc, retime: ({"tdc_noise_ps": 1.1, "tdc_noise_code": 36}, 0.0))
    figures = {"rj_ps": 0.5, "bw_khz": 780.0, "pm_deg": 73.0, "lock_time_us": 13.9, "ref_spur_dbc": -250.0}
    monkeypatch.setattr(model, "run_model", lambda arguments, log: (figures, 0.0))
    model.entry()
    printed = capsys.readouterr().out
    assert "model: not given, for runs that did not lock or lost lock (see crevo_chip.log): dj_pp_ps" in printed
    assert "dj_pp_ps =" not in printed
    assert "dco_push_mhz_per_v =" in printed
    assert "rj_ps = 0.5000" in printed
