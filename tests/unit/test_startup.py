"""Unit tests of the DCO start analysis"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import startup  # noqa: E402

SHIFTS = [0.002, 0.004, 0.008, 0.016, 0.032]
SETTLED_HZ = 3.6e9
# 100 kHz for each millivolt of VBP above its settled level
SLOPE_HZ_PER_V = 1e8


def frequencies():
    return [SETTLED_HZ] + [SETTLED_HZ + SLOPE_HZ_PER_V * shift for shift in SHIFTS]


def approach(tau, start=0.5, stop=10e-6):
    """VBP falling from start volts above its settled level of 0.45 V with time constant tau."""
    times = np.arange(-10e-9, stop, 2e-9)
    vbp = 0.45 + start * np.exp(-np.clip(times, 0, None) / tau)
    return times, vbp


def test_the_settling_time_is_where_the_frequency_enters_the_tolerance():
    tau = 0.2e-6
    times, vbp = approach(tau)
    found = startup.start_curve(times, vbp, SHIFTS, frequencies())

    # 1 MHz is 10 mV of VBP, and the DCO runs from 32 mV
    assert found["settle_s"] == pytest.approx(tau * np.log(0.5 / 0.010), abs=2.1e-9)
    assert found["start_s"] == pytest.approx(tau * np.log(0.5 / 0.032), abs=2.1e-9)


def test_the_curve_follows_the_frequency_within_its_tolerance():
    times, vbp = approach(0.3e-6)
    found = startup.start_curve(times, vbp, SHIFTS, frequencies())
    curve = np.array(found["curve"])
    assert curve[0, 0] == found["start_s"]
    assert curve[-1, 0] == pytest.approx(times[-1])
    running = times >= found["start_s"]
    exact = (np.interp(vbp[running] - 0.45, [0] + SHIFTS, frequencies()) / SETTLED_HZ - 1) * 1e6
    assert np.max(np.abs(np.interp(times[running], curve[:, 0], curve[:, 1]) - exact)) <= startup.CURVE_PPM + 1e-9
    assert len(curve) < 60


def test_a_slope_twice_as_steep_moves_the_settling_time():
    times, vbp = approach(0.2e-6)
    steep = [SETTLED_HZ] + [SETTLED_HZ + 2 * SLOPE_HZ_PER_V * shift for shift in SHIFTS]
    found = startup.start_curve(times, vbp, SHIFTS, steep)
    assert found["settle_s"] == pytest.approx(0.2e-6 * np.log(0.5 / 0.005), abs=2.1e-9)


def test_a_vbp_still_moving_at_the_end_fails():
    times, vbp = approach(2e-6, stop=4e-6)
    with pytest.raises(startup.StartError, match="settled level is not known"):
        startup.start_curve(times, vbp, SHIFTS, frequencies())


def test_vbp_far_below_its_settled_level_fails():
    times, vbp = approach(0.1e-6)
    vbp[1000] = 0.45 - 0.005
    with pytest.raises(startup.StartError, match="below its settled level"):
        startup.start_curve(times, vbp, SHIFTS, frequencies())


def test_the_frequencies_must_match_the_shifts():
    times, vbp = approach(0.1e-6)
    with pytest.raises(startup.StartError, match="frequencies for"):
        startup.start_curve(times, vbp, SHIFTS, frequencies()[:-1])


def test_an_overshoot_takes_the_first_segment():
    found = startup.frequencies_at([-0.001, 0.0, 0.001, 0.040], SHIFTS, frequencies())
    assert found[0] == pytest.approx(SETTLED_HZ - 1e5)
    assert found[2] == pytest.approx(SETTLED_HZ + 1e5)
    assert np.isnan(found[3])
