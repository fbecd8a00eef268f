"""Unit tests of the loop bench's TDC step"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import tdc_pairs  # noqa: E402


def test_fitted_step_recovers_a_known_step_and_leaves_out_the_ends():
    intervals = np.linspace(250e-12, 570e-12, 16)
    codes = np.floor((intervals - 40e-12) / 12e-12)
    assert tdc_pairs.fitted_step(intervals, codes) == pytest.approx(12e-12, rel=0.03)
    codes_at_top = np.minimum(codes, 40)
    assert tdc_pairs.fitted_step(intervals, codes_at_top, stages=40) == pytest.approx(12e-12, rel=0.03)


def test_fitted_step_tells_a_factor_of_two():
    intervals = np.linspace(250e-12, 570e-12, 16)
    fine = tdc_pairs.fitted_step(intervals, np.floor(intervals / 6e-12))
    coarse = tdc_pairs.fitted_step(intervals, np.floor(intervals / 12e-12))
    assert coarse / fine == pytest.approx(2, rel=0.05)


def test_fitted_step_refuses_too_few_codes_or_a_falling_code():
    intervals = np.linspace(250e-12, 570e-12, 16)
    with pytest.raises(tdc_pairs.TdcError, match="inside the line"):
        tdc_pairs.fitted_step(intervals, np.full(16, 66))
    with pytest.raises(tdc_pairs.TdcError, match="does not grow"):
        tdc_pairs.fitted_step(intervals, 70 - np.floor(intervals / 12e-12))
    with pytest.raises(tdc_pairs.TdcError, match="inside the line"):
        tdc_pairs.fitted_step(intervals, np.arange(15))



def test_monotonic_range_spans_the_rising_codes_inside_the_line():
    interval = np.array([100, 200, 300, 400, 500, 600]) * 1e-12
    assert tdc_pairs.monotonic_range(interval, [0, 5, 9, 14, 20, 66]) == pytest.approx(300e-12)
    assert tdc_pairs.monotonic_range(interval, [3, 5, 9, 14, 20, 25]) == pytest.approx(500e-12)


def test_monotonic_range_restarts_where_the_code_falls():
    interval = np.array([100, 200, 300, 400, 500, 600]) * 1e-12
    assert tdc_pairs.monotonic_range(interval, [3, 9, 5, 8, 12, 13]) == pytest.approx(300e-12)
    assert tdc_pairs.monotonic_range(interval, [13, 12, 8, 5, 9, 3]) == pytest.approx(100e-12)
    with pytest.raises(tdc_pairs.TdcError, match="no TDC code"):
        tdc_pairs.monotonic_range(interval, [0, 0, 66, 66, 0, 0])


def test_read_codes_counts_ones_and_refuses_a_garbled_file(tmp_path):
    nodes = [f"d{index}" for index in range(tdc_pairs.STAGES - 1, -1, -1)]
    time = np.arange(0, 44.1e-9, 100e-12)
    reads = tdc_pairs.starts() + tdc_pairs.READ
    columns = []
    for node in nodes:
        stage = int(node[1:])
        level = np.zeros_like(time)
        for pair, moment in enumerate(reads):
            if stage < 10 + 2 * pair:
                level[np.abs(time - moment) < 60e-12] = 1.2
        columns += [time, level]
    np.savetxt(tmp_path / tdc_pairs.WAVES, np.column_stack(columns))
    codes, cal_code = tdc_pairs.read_codes(tmp_path, 1.2)
    assert codes == [10 + 2 * pair for pair in range(1, tdc_pairs.RAMP + 1)]
    assert cal_code == 10 + 2 * (tdc_pairs.RAMP + 1)
    (tmp_path / tdc_pairs.WAVES).write_text("0 1.2 0\n")
    with pytest.raises(tdc_pairs.lw.WaveError):
        tdc_pairs.read_codes(tmp_path, 1.2)


def test_committed_deck_is_the_generators_output(tmp_path):
    tdc_pairs.write_deck(tmp_path / "tdc_pairs.sp")
    assert (tmp_path / "tdc_pairs.sp").read_text() == tdc_pairs.DECK.read_text()
