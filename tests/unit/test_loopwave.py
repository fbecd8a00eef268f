"""Loop waveform measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "loop"))
import loopwave as lw  # noqa: E402


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.2, 0.0)


def test_crossings_find_each_edge_of_a_ramp():
    time = np.linspace(0, 4, 401)
    value = 1.2 * (time % 1.0)
    rising = lw.crossings(time, value, 0.6, rising=True)
    falling = lw.crossings(time, value, 0.6, rising=False)
    assert np.allclose(rising, [0.5, 1.5, 2.5, 3.5], atol=1e-9)
    assert len(falling) == 4
    assert np.all(np.diff(falling) > 0.99)


def test_crossings_keep_rising_and_falling_apart():
    time = np.linspace(0, 10, 10001)
    value = square(time, 2.0)
    rising = lw.crossings(time, value, 0.6, rising=True)
    falling = lw.crossings(time, value, 0.6, rising=False)
    assert np.allclose(falling, [1, 3, 5, 7, 9], atol=2e-3)
    assert np.allclose(rising, [2, 4, 6, 8, 10], atol=2e-3)


def test_johnson_count_decodes_every_state_and_refuses_others():
    words = ["00000", "00001", "00011", "00111", "01111", "11111", "11110", "11100", "11000", "10000"]
    for count, word in enumerate(words):
        assert lw.johnson_count([c == "1" for c in word]) == count
    assert lw.johnson_count([0, 1, 0, 1, 0]) is None


def test_launching_edges_take_the_last_rising_edge_far_enough_before_ckr():
    ckv_rise = np.arange(0, 20) * 1.0
    assert np.allclose(lw.launching_edges(ckv_rise, [5.3, 7.05], 0.1), [5.0, 6.0])
    with pytest.raises(lw.WaveError):
        lw.launching_edges(ckv_rise, [0.05], 0.1)


def test_count_errors_zero_for_a_right_count_and_one_per_wrong_capture():
    ckv_fall = np.arange(0, 400) * 1.0 + 0.5
    launches = np.array([10.0, 40.0, 71.0, 101.0])
    right = [int(np.count_nonzero(ckv_fall < edge)) % 10 for edge in launches]
    assert lw.count_errors(ckv_fall, launches, right) == 0
    wrong = list(right)
    wrong[2] = (wrong[2] + 1) % 10
    # one wrong capture spoils the increments on both of its sides
    assert lw.count_errors(ckv_fall, launches, wrong) == 2
    assert lw.count_errors(ckv_fall, launches, [right[0], None, right[2], right[3]]) == 1


def test_count_errors_catch_a_capture_after_the_next_falling_edge():
    ckv_rise = np.arange(0, 100) * 1.0
    ckv_fall = ckv_rise + 0.5
    ckr = np.array([10.3, 40.3, 70.3])
    launches = lw.launching_edges(ckv_rise, ckr, 0.1)
    right = [int(np.count_nonzero(ckv_fall < edge)) % 10 for edge in launches]
    assert lw.count_errors(ckv_fall, launches, right) == 0
    # a count that already took the falling edge after its launching edge
    late = [right[0], (right[1] + 1) % 10, right[2]]
    assert lw.count_errors(ckv_fall, launches, late) == 2


def test_count_errors_refuse_a_short_or_unequal_record():
    with pytest.raises(lw.WaveError):
        lw.count_errors(np.arange(10.0), np.array([1.5]), [1])
    with pytest.raises(lw.WaveError):
        lw.count_errors(np.arange(10.0), np.array([1.5, 3.5]), [1])


def test_phase_error_of_a_fast_dco_falls_by_the_known_amount():
    fcw = 30.0
    period_ref = 1.0
    f_dco = 30.3
    ckv_rise = np.arange(0, 500) / f_dco + 0.01
    fref = np.arange(1, 11) * period_ref
    error = lw.phase_error(fref, ckv_rise, fcw)
    assert np.allclose(np.diff(error), -(f_dco - fcw), atol=1e-9)


def test_phase_error_of_a_slow_dco_rises():
    ckv_rise = np.arange(0, 500) / 29.7
    error = lw.phase_error(np.arange(1, 6) * 1.0, ckv_rise, 30.0)
    assert np.allclose(np.diff(error), 0.3, atol=1e-9)


def test_dco_phase_refuses_times_outside_the_edges():
    with pytest.raises(lw.WaveError):
        lw.dco_phase(np.arange(10.0), [20.0])


def test_mean_frequency_of_a_known_clock():
    ckv = np.arange(0, 1000) * 0.25
    assert lw.mean_frequency(ckv, 10, 100) == pytest.approx(4.0)
    with pytest.raises(lw.WaveError):
        lw.mean_frequency(ckv, 10, 10.1)


def test_correction_sign_in_both_orders():
    # reference ahead, DCO sped up, error shrank: right
    assert lw.correction_sign(0.15, 3.600e9, 3.605e9, 0.0, -0.1) == 1
    # reference ahead and a slower DCO: wrong
    assert lw.correction_sign(0.15, 3.605e9, 3.600e9, 0.0, 0.1) == 0
    # reference ahead, faster DCO, but the error grew: wrong
    assert lw.correction_sign(0.15, 3.600e9, 3.605e9, 0.0, 0.1) == 0
    # reference behind needs a slower DCO
    assert lw.correction_sign(-0.15, 3.605e9, 3.600e9, 0.0, 0.1) == 1
    assert lw.correction_sign(-0.15, 3.600e9, 3.605e9, 0.0, -0.1) == 0


def test_correction_sign_refuses_no_step():
    with pytest.raises(lw.WaveError):
        lw.correction_sign(0.15, 1.0, 1.0, 0.0, 0.1)
    with pytest.raises(lw.WaveError):
        lw.correction_sign(0.0, 1.0, 2.0, 0.0, 0.1)


def test_twos_complement_both_signs():
    assert lw.twos_complement([0, 0, 0, 1, 1]) == 3
    assert lw.twos_complement([1, 1, 1, 0, 1]) == -3
    assert lw.twos_complement([1, 0, 0, 0, 0]) == -16


def test_rms_of_known_values():
    assert lw.rms([3.0, -3.0, 3.0, -3.0]) == pytest.approx(3.0)
    assert lw.rms([1.0, 2.0]) == pytest.approx(np.sqrt(2.5))
    with pytest.raises(lw.WaveError):
        lw.rms([])


def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    read_time, values = lw.read_wrdata(path, ["a", "b"])
    assert np.allclose(values["b"], time * 3)


def test_read_wrdata_refuses_garbled_and_missing_input(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")
    with pytest.raises(lw.WaveError):
        lw.read_wrdata(path, ["a", "b"])
    path.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(lw.WaveError):
        lw.read_wrdata(path, ["a", "b"])
    with pytest.raises(lw.WaveError):
        lw.read_wrdata(tmp_path / "absent.txt", ["a"])
    path.write_text("0 1 0 2\n1e-9 1 1e-9 3\n")
    with pytest.raises(lw.WaveError):
        lw.read_wrdata(path, ["a", "b", "c"])
