"""Unit tests of the model's comparison with the transistor settling run"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import agreement  # noqa: E402

CYCLES = np.arange(3, 43)
TRANSISTORS = 0.01 + 0.2 * np.exp(-CYCLES / 8) * np.cos(CYCLES / 3)


def model_run(scale, offset=0.0):
    """The model's errors at every cycle from zero: the transistor response scaled about its end."""
    errors = np.zeros(CYCLES[-1] + 5)
    tail = TRANSISTORS[-agreement.TAIL:].mean()
    errors[CYCLES] = tail + scale * (TRANSISTORS - tail) + offset
    return errors


@pytest.mark.parametrize("scale, expected", [(1.1, 10.0), (0.9, 10.0), (2.0, 100.0), (-1.0, 200.0), (1.0, 0.0)])
def test_relative_error_of_a_known_response(scale, expected):
    error, kept, transistors, model = agreement.relative_error(CYCLES, TRANSISTORS, model_run(scale, offset=0.03), 3)
    assert error == pytest.approx(expected, abs=1e-9)
    assert np.array_equal(kept, CYCLES)


def test_relative_error_compares_from_the_alignment_on():
    errors = model_run(1.0)
    errors[CYCLES[:5]] += 0.5
    assert agreement.relative_error(CYCLES, TRANSISTORS, errors, 8)[0] == pytest.approx(0.0, abs=1e-9)
    assert agreement.relative_error(CYCLES, TRANSISTORS, errors, 3)[0] > 50


@pytest.mark.parametrize("cycles, measured, model, start", [
    (CYCLES, TRANSISTORS, model_run(1.1)[:30], 3),
    (CYCLES, np.where(CYCLES == 20, np.nan, TRANSISTORS), model_run(1.1), 3),
    (CYCLES, TRANSISTORS, np.where(np.arange(len(model_run(1.1))) == 20, np.inf, model_run(1.1)), 3),
    (CYCLES, TRANSISTORS[:-1], model_run(1.1), 3),
    (CYCLES[::-1], TRANSISTORS, model_run(1.1), 3),
    (CYCLES, TRANSISTORS, model_run(1.1), 30),
    (CYCLES, np.full(len(CYCLES), 0.2), model_run(1.1), 3)])
def test_relative_error_refuses_a_missing_or_garbled_response(cycles, measured, model, start):
    with pytest.raises(agreement.AgreementError):
        agreement.relative_error(cycles, measured, model, start)


@pytest.mark.parametrize("waves", ["missing_waves.txt", "garbled_waves.txt"])
def test_model_error_gives_no_figure_without_readable_waves(tmp_path, waves):
    path = ROOT / "tests" / "cases" / "model" / waves
    figure = agreement.model_error(path, ["fref", "ckv", "ckr"], 1.2, tmp_path, {}, {"fcw": 30.1}, tmp_path, 40e-12)
    assert figure is None
