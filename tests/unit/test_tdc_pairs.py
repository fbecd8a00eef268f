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
    time = np.arange(0, tdc_pairs.starts()[-1] + tdc_pairs.SPACING, 100e-12)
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


def test_read_codes_takes_the_falling_fref_edge(tmp_path):
    nodes = [f"d{index}" for index in range(tdc_pairs.STAGES - 1, -1, -1)]
    time = np.arange(0, tdc_pairs.starts()[-1] + tdc_pairs.SPACING, 100e-12)
    columns = []
    for node in nodes:
        level = np.zeros_like(time)
        for start in tdc_pairs.starts():
            # every stage up to 20 decided 3.5 ns after FREF, which only a read at the falling edge sees
            if int(node[1:]) < 20:
                level[(time > start + 3.5e-9) & (time < start + tdc_pairs.SPACING - 1e-9)] = 1.2
        columns += [time, level]
    np.savetxt(tmp_path / tdc_pairs.WAVES, np.column_stack(columns))
    codes, cal_code = tdc_pairs.read_codes(tmp_path, 1.2)
    assert codes == [20] * tdc_pairs.RAMP and cal_code == 20
    assert tdc_pairs.READ == pytest.approx(0.5 / 120e6)


def test_rail_level_reads_the_settled_level_and_refuses_a_bad_one():
    assert tdc_pairs.rail_level("rail_0 = 1.15\nvline_settled = 1.1107767308e+00\n", 1.14) == pytest.approx(1.1107767)
    for text in ("", "vline_settled = nan\n", "vline_settled = 1.2\n", "vline_settled = 0.5\n", "vline_settled = x\n"):
        with pytest.raises(tdc_pairs.TdcError):
            tdc_pairs.rail_level(text, 1.14)


def test_rail_settling_extrapolates_a_geometric_decay():
    text = tdc_pairs.rail_settling("xtdc.vline", [10e-9, 18e-9, 26e-9], 100e-12, 13.8e-12)
    assert "alterparam vline0 = $&vline_settled" in text and text.rstrip().endswith("reset")
    lets = dict(line[4:].split(" = ", 1) for line in text.splitlines() if line.startswith("let "))
    for settled, start, ratio in ((1.11, 1.14, 0.76), (1.23, 1.2, 0.5)):
        values = {f"rail_{index}": settled + (start - settled) * ratio ** (index + 1) for index in range(3)}
        values["rail_bend"] = eval(lets["rail_bend"], {}, values)
        assert eval(lets["vline_settled"], {}, values) == pytest.approx(settled, abs=1e-9)


def test_committed_deck_is_the_generators_output(tmp_path):
    tdc_pairs.write_deck(tmp_path / "tdc_pairs.sp")
    assert (tmp_path / "tdc_pairs.sp").read_text() == tdc_pairs.DECK.read_text()


def test_dither_deck_ends_after_the_last_start_measurement():
    control = tdc_pairs.deck_text(dither=True).split(".control")[1].splitlines()
    stop = float(control[[line.startswith("tran ") for line in control].index(True, 3)].split()[2].rstrip("n")) * 1e-9
    last = tdc_pairs.starts(dither=True)[-1]
    assert last + 1e-9 < stop < last + tdc_pairs.SPACING / 2
