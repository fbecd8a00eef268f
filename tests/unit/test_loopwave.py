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


def supply(cycles=10, points=20001, mean_ma=10.9, ripple_ma=4.0):
    """A 1.2 V supply with a current of known mean and a whole number of ripple cycles."""
    time = np.linspace(0, 1e-6, points)
    current = -(mean_ma + ripple_ma * np.sin(2 * np.pi * cycles * time / 1e-6)) * 1e-3
    return time, current


def test_supply_power_of_a_known_current():
    time, current = supply()
    power = lw.supply_power(time, current, 1.2, 0.0, 1e-6)
    assert power == pytest.approx(13.08e-3, rel=1e-4)


def test_supply_power_of_current_pulses_in_a_window():
    # 2 mA for 1 ns in every 8.33 ns cycle over 0.5 mA, averaged over the last ten cycles only
    period = 1 / 120e6
    time = np.linspace(0, 40 * period, 400001)
    current = -np.where((time % period) < 1e-9, 2.5e-3, 0.5e-3)
    power = lw.supply_power(time, current, 1.2, 30 * period, 40 * period)
    expected = 1.2 * (0.5e-3 + 2e-3 * 1e-9 / period)
    assert power == pytest.approx(expected, rel=2e-3)
    # the burst-free start of the run is left out
    current[time < 30 * period] = -50e-3
    assert lw.supply_power(time, current, 1.2, 30 * period, 40 * period) == pytest.approx(expected, rel=2e-3)


def test_supply_power_takes_a_rippled_voltage_with_its_current():
    time = np.linspace(0, 1e-6, 20001)
    phase = 2 * np.pi * 10 * time / 1e-6
    voltage = 1.2 + 0.02 * np.sin(phase)
    current = -(10e-3 + 3e-3 * np.sin(phase))
    # the ripple's product adds half of 0.02 V times 3 mA
    assert lw.supply_power(time, current, voltage, 0.0, 1e-6) == pytest.approx(12e-3 + 0.03e-3, rel=1e-4)


def test_supply_power_catches_a_factor_of_two():
    time, current = supply()
    assert lw.supply_power(time, 2 * current, 1.2, 0.0, 1e-6) == pytest.approx(26.16e-3, rel=1e-4)
    assert lw.supply_power(time, current, 0.6, 0.0, 1e-6) == pytest.approx(6.54e-3, rel=1e-4)


def test_supply_power_refuses_a_current_of_the_wrong_sign():
    # a swapped current would read -13 mW and pass a 90 mW maximum, so it must stop the bench
    time, current = supply()
    with pytest.raises(lw.WaveError, match="not a positive power"):
        lw.supply_power(time, -current, 1.2, 0.0, 1e-6)
    with pytest.raises(lw.WaveError, match="not a positive power"):
        lw.supply_power(time, np.zeros_like(time), 1.2, 0.0, 1e-6)


def test_supply_power_refuses_missing_and_garbled_values():
    time, current = supply()
    garbled = current.copy()
    garbled[5000] = np.nan
    with pytest.raises(lw.WaveError, match="not a number"):
        lw.supply_power(time, garbled, 1.2, 0.0, 1e-6)
    with pytest.raises(lw.WaveError, match="not a number"):
        lw.supply_power(time, current, float("nan"), 0.0, 1e-6)
    with pytest.raises(lw.WaveError, match="does not match"):
        lw.supply_power(time, current[:-1], 1.2, 0.0, 1e-6)
    with pytest.raises(lw.WaveError, match="does not match"):
        lw.supply_power(time, np.array([]), 1.2, 0.0, 1e-6)
    with pytest.raises(lw.WaveError, match="outside the run"):
        lw.supply_power(time, current, 1.2, 0.5e-6, 2e-6)
    with pytest.raises(lw.WaveError, match="empty"):
        lw.supply_power(time, current, 1.2, 0.5e-6, 0.5e-6)
    with pytest.raises(lw.WaveError, match="fewer than two"):
        lw.supply_power(time, current, 1.2, 0.50001e-6, 0.50002e-6)


def test_supply_power_from_a_written_waveform(tmp_path):
    time, current = supply()
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([time, np.full_like(time, 1.2), time, current]))
    read_time, waves = lw.read_wrdata(path, ["vdd", "idd"])
    assert lw.supply_power(read_time, waves["idd"], waves["vdd"], 0.0, 1e-6) == pytest.approx(13.08e-3, rel=1e-4)
    text = path.read_text().splitlines()
    fields = text[100].split()
    text[100] = " ".join(fields[:3] + ["-1.09e-0x"])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(lw.WaveError):
        lw.read_wrdata(path, ["vdd", "idd"])
