"""Unit tests of the TDC ramp's reading"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import tdc_ramp  # noqa: E402

VDD = 1.2
HEAD = 100e-12
STAGE_DELAY = 36e-12
EDGE = 20e-12


def pulse_wave(time, rises, width):
    """Pulses of the given width, with linear edges."""
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise, rise + EDGE, rise + width, rise + width + EDGE]
        corners_v += [0, VDD, VDD, 0]
    return np.interp(time, corners_t, corners_v)


def level_wave(time, moments, levels):
    """A flop output that takes each level at its moment and holds it."""
    corners_t, corners_v = [0.0], [0.0]
    for moment, level in zip(moments, levels):
        corners_t += [moment, moment + EDGE]
        corners_v += [corners_v[-1], VDD * level]
    return np.interp(time, corners_t, corners_v)


def write_ramp(folder, codes_of, corner="tt", late=0.0, start_edges=None, cut=None, band=12, settle=30e-12, undecided=None):
    """A ramp file from a TDC whose code for each source interval is codes_of(interval), with the
    previous pair's start pulse caught from band stages above the code. The replica and the pins
    have the corner's expected delays, with the replica late by late. Each stage output takes its
    level settle after its stop edge, and undecided = (pair, stage) leaves one output at 60 % of the supply."""
    corner = tdc_ramp.CORNERS[corner]
    times = tdc_ramp.schedule(corner)
    end = times["end"] if cut is None else cut
    time = np.arange(0, end + 20e-12, 20e-12)
    stops = np.concatenate([[times["cal_stop"]], times["ckr"]])
    intervals = np.concatenate([[tdc_ramp.CAL_INTERVAL], times["intervals"][:1], times["intervals"]])
    codes = [codes_of(interval) for interval in intervals]
    frefs = np.concatenate([[tdc_ramp.CAL_FREF], times["fref"]])
    ckrs = np.concatenate([[tdc_ramp.CAL_FREF + tdc_ramp.CAL_LAUNCH], times["ckr"]]) + corner.skew
    starts = frefs + corner.replica + late
    starts = starts if start_edges is None else start_edges(starts)
    waves = {
        "fref": pulse_wave(time, frefs, tdc_ramp.FREF_HIGH), "ckr": pulse_wave(time, ckrs, tdc_ramp.FREF_HIGH),
        "ckr2": pulse_wave(time, [times["cal_stop"]], 300e-12), "start": pulse_wave(time, starts, 200e-12),
        "p0": pulse_wave(time, stops + HEAD, 300e-12),
        f"p{tdc_ramp.STAGES - 1}": pulse_wave(time, stops + HEAD + (tdc_ramp.STAGES - 1) * STAGE_DELAY, 300e-12)}
    for stage in range(tdc_ramp.STAGES):
        moments = stops + HEAD + stage * STAGE_DELAY + settle
        levels = [float(stage < code or stage >= code + band) for code in codes]
        if undecided is not None and stage == undecided[1]:
            levels[undecided[0]] = 0.6
        waves[f"d{stage}"] = level_wave(time, moments, levels)
    columns = []
    for name in tdc_ramp.PROBES + tdc_ramp.NODES:
        columns += [time, waves[name]]
    np.savetxt(Path(folder) / tdc_ramp.WAVES, np.column_stack(columns), fmt="%.6e")
    return codes


def uniform(step, zero=200e-12):
    return lambda interval: int(np.clip(np.floor((interval - zero) / step), 0, tdc_ramp.STAGES))


def test_widths_recover_a_known_step_and_tell_a_factor_of_two():
    intervals = 300e-12 + 3e-12 * np.arange(120)
    fine = [uniform(12e-12)(interval) for interval in intervals]
    coarse = [uniform(24e-12)(interval) for interval in intervals]
    assert tdc_ramp.widths(intervals, fine) == (pytest.approx(12e-12, rel=0.01), 0)
    assert tdc_ramp.widths(intervals, coarse) == (pytest.approx(24e-12, rel=0.01), 0)


def test_widths_count_a_missing_code_and_codes_in_pairs():
    intervals = 300e-12 + 3e-12 * np.arange(120)
    codes = [uniform(12e-12)(interval) for interval in intervals]
    skipped = [16 if code == 15 else code for code in codes]
    step, missing = tdc_ramp.widths(intervals, skipped)
    assert missing == 1
    assert 12.2e-12 < step < 12.8e-12
    paired = [code - code % 2 for code in codes]
    step, missing = tdc_ramp.widths(intervals, paired)
    assert step == pytest.approx(24e-12, rel=0.05)
    assert missing > 10


def test_widths_refuse_a_ramp_with_no_inner_code():
    intervals = 300e-12 + 3e-12 * np.arange(10)
    with pytest.raises(tdc_ramp.TdcError, match="no code between"):
        tdc_ramp.widths(intervals, [66] * 10)
    with pytest.raises(tdc_ramp.TdcError, match="no code between"):
        tdc_ramp.widths(intervals, [3] * 5 + [4] * 5)


def test_monotonic_range_spans_the_rising_codes_inside_the_line():
    interval = np.array([100, 200, 300, 400, 500, 600]) * 1e-12
    assert tdc_ramp.monotonic_range(interval, [0, 5, 9, 14, 20, 66]) == pytest.approx(300e-12)
    assert tdc_ramp.monotonic_range(interval, [3, 5, 9, 14, 20, 25]) == pytest.approx(500e-12)


def test_monotonic_range_restarts_where_the_code_falls():
    interval = np.array([100, 200, 300, 400, 500, 600]) * 1e-12
    assert tdc_ramp.monotonic_range(interval, [3, 9, 5, 8, 12, 13]) == pytest.approx(300e-12)
    assert tdc_ramp.monotonic_range(interval, [13, 12, 8, 5, 9, 3]) == pytest.approx(100e-12)
    with pytest.raises(tdc_ramp.TdcError, match="no TDC code"):
        tdc_ramp.monotonic_range(interval, [0, 0, 66, 66, 0, 0])


def test_thermometer_counts_ones_below_the_first_run_of_zeros():
    assert tdc_ramp.thermometer([1] * 20 + [0] * 30 + [1] * 16) == 20
    assert tdc_ramp.thermometer([1] * 7 + [0, 1] + [0] * 57) == 8
    assert tdc_ramp.thermometer([1] * 64 + [0] * 2) == 64
    assert tdc_ramp.thermometer([0] * 66) == 0
    assert tdc_ramp.thermometer([1] * 66) == 66


def test_corner_follows_the_supply():
    assert [tdc_ramp.corner_of(vdd).name for vdd in (1.14, 1.2, 1.26)] == ["ss", "tt", "ff"]


def test_schedule_keeps_half_steps_and_covers_the_interval():
    for corner in tdc_ramp.CORNERS.values():
        times = tdc_ramp.schedule(corner)
        assert np.all(np.diff(times["intervals"]) <= corner.step / 2 + 1e-16)
        pins = times["intervals"] + corner.skew
        assert pins[0] < tdc_ramp.PERIOD_SHORT + corner.replica - 2 * corner.step
        assert pins[-1] > 2 * tdc_ramp.PERIOD_LONG + corner.replica + 2 * corner.step
        assert np.allclose(np.diff(times["fref"]), 1 / 120e6, atol=0.1e-12)
        assert np.allclose(times["reads"][1:] - times["fref"], 0.5 / 120e6, atol=0.1e-12)
        assert np.all(times["ckr"] < times["reads"][1:])


def test_reading_a_known_ramp(tmp_path):
    codes = write_ramp(tmp_path, uniform(12.5e-12))
    ramp, cal_code, skew, replica, undecided = tdc_ramp.read_codes(tmp_path, VDD)
    assert ramp == codes[2:]
    assert undecided == 0
    assert cal_code == codes[0] == 6
    assert skew == pytest.approx(tdc_ramp.CORNERS["tt"].skew, abs=3e-12)
    assert replica == pytest.approx(tdc_ramp.CORNERS["tt"].replica, abs=3e-12)
    figures, notes = tdc_ramp.measure(tmp_path, VDD)
    assert not notes
    assert figures["step_ps"] == pytest.approx(12.5, rel=0.02)
    assert figures["missing_codes"] == 0
    assert figures["fewest_hits"] == 2
    span = tdc_ramp.schedule(tdc_ramp.CORNERS["tt"])["intervals"]
    assert figures["range_ps"] == pytest.approx((span[-1] - span[0]) * 1e12)


def test_reading_takes_the_codes_at_the_falling_fref_edge(tmp_path):
    codes = write_ramp(tmp_path, uniform(12.5e-12), settle=1.5e-9)
    ramp, cal_code, *_ = tdc_ramp.read_codes(tmp_path, VDD)
    assert ramp == codes[2:] and cal_code == codes[0]
    codes = write_ramp(tmp_path, uniform(12.5e-12), settle=4.2e-9)
    ramp, *_ = tdc_ramp.read_codes(tmp_path, VDD)
    assert ramp != codes[2:]


def test_reading_counts_an_undecided_output_without_moving_the_code(tmp_path):
    codes = write_ramp(tmp_path, uniform(12.5e-12), undecided=(40, 3))
    ramp, cal_code, skew, replica, undecided = tdc_ramp.read_codes(tmp_path, VDD)
    assert undecided == 1
    assert ramp == codes[2:]
    figures, _ = tdc_ramp.measure(tmp_path, VDD)
    assert figures["undecided_outputs"] == 1


def test_reading_finds_a_missing_code(tmp_path):
    write_ramp(tmp_path, lambda interval: 21 if uniform(12.5e-12)(interval) == 20 else uniform(12.5e-12)(interval))
    figures, notes = tdc_ramp.measure(tmp_path, VDD)
    assert figures["missing_codes"] == 1
    assert figures["fewest_hits"] == 0 and figures["fewest_code"] == 20
    assert figures["step_ps"] > 12.7


def test_reading_a_falling_code_gives_no_range(tmp_path):
    write_ramp(tmp_path, lambda interval: 50 - uniform(12.5e-12)(interval))
    figures, notes = tdc_ramp.measure(tmp_path, VDD)
    assert figures["range_ps"] < 15


def test_measure_leaves_out_what_a_coarse_or_saturated_ramp_cannot_give(tmp_path):
    write_ramp(tmp_path, uniform(10e-12, zero=300e-12))
    figures, notes = tdc_ramp.measure(tmp_path, VDD)
    assert "missing_codes" not in figures and figures["step_ps"] == pytest.approx(10, rel=0.05)
    assert "half" in notes[0]
    write_ramp(tmp_path, lambda interval: tdc_ramp.STAGES)
    figures, notes = tdc_ramp.measure(tmp_path, VDD)
    assert figures["range_ps"] == 0
    assert "step_ps" not in figures and "missing_codes" not in figures
    assert "no step" in notes[0]


def test_reading_refuses_a_ramp_that_misses_the_loop_interval(tmp_path):
    write_ramp(tmp_path, uniform(12e-12), late=tdc_ramp.MARGIN + 15e-12)
    with pytest.raises(tdc_ramp.TdcError, match="short of"):
        tdc_ramp.measure(tmp_path, VDD)


def test_reading_refuses_a_missing_start_edge(tmp_path):
    write_ramp(tmp_path, uniform(12e-12), start_edges=lambda edges: np.delete(edges, 40))
    with pytest.raises(tdc_ramp.TdcError, match="start edges"):
        tdc_ramp.read_codes(tmp_path, VDD)


def test_reading_refuses_a_short_garbled_or_missing_file(tmp_path):
    write_ramp(tmp_path, uniform(12e-12), cut=100e-9)
    with pytest.raises(tdc_ramp.TdcError, match="run ends"):
        tdc_ramp.read_codes(tmp_path, VDD)
    (tmp_path / tdc_ramp.WAVES).write_text("0 1.2 0\n1e-12 nan 1e-12\n")
    with pytest.raises(tdc_ramp.lw.WaveError):
        tdc_ramp.read_codes(tmp_path, VDD)
    (tmp_path / tdc_ramp.WAVES).unlink()
    with pytest.raises(tdc_ramp.lw.WaveError):
        tdc_ramp.read_codes(tmp_path, VDD)


def test_committed_deck_is_the_generators_output(tmp_path):
    tdc_ramp.write_deck(tmp_path / "tdc_ramp.sp")
    assert (tmp_path / "tdc_ramp.sp").read_text() == tdc_ramp.DECK.read_text()
