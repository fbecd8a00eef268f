"""Unit tests of the pushing deck's fits"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "model"))
import pushing  # noqa: E402

PERIOD = 1 / 3.6e9


def test_periodic_delays_unwrap_a_delay_near_a_whole_period():
    times = np.arange(20) * PERIOD + 0.98 * PERIOD + np.where(np.arange(20) % 2, 0.04, -0.04) * PERIOD
    delays = pushing.periodic_delays(times, PERIOD)
    assert np.allclose(delays / PERIOD, np.where(np.arange(20) % 2, 1.02, 0.94))


def test_periodic_delays_refuse_a_skipped_edge():
    times = np.delete(np.arange(20) * PERIOD + 10e-12, 7)
    times[12] += 0.4 * PERIOD
    with pytest.raises(pushing.PushingError, match="skips or doubles"):
        pushing.periodic_delays(times, PERIOD)


def test_slope_recovers_pushing_beside_a_drift():
    times = np.linspace(30e-9, 230e-9, 700)
    supply = 1.2 + 0.02 * np.sin(2 * np.pi * 10e6 * times)
    delays = 50e-12 + 40e-12 * (supply - 1.2) + 2e-3 * (times - times[0])
    assert pushing.slope(delays, supply, times) * 1e12 == pytest.approx(40.0, rel=1e-6)
    assert abs(pushing.slope(delays, supply) * 1e12 - 40.0) > 1.0


def test_slope_refuses_a_supply_that_does_not_span_the_ripple():
    supply = np.full(12, 1.2)
    with pytest.raises(pushing.PushingError, match="does not span"):
        pushing.slope(np.zeros(12), supply)


def test_ckv_bursts_keep_their_edges_in_order():
    points = pushing.ckv_bursts().replace("\n+ ", " ").split()
    times = [float(value[:-1]) for value in points[2::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_same_way_after_skips_an_edge_of_the_other_direction():
    time = np.linspace(0, 4e-9, 4001)
    # a falling edge left from an earlier pair at 1.2 ns, then the measured rising edge at 2 ns
    value = np.where(time < 1.2e-9, 1.0, 0.0) + np.where(time > 2e-9, 1.0, 0.0)
    found = pushing.same_way_after(time, value, 0.5, np.array([1e-9]), np.array([True]))
    assert found[0] == pytest.approx(2e-9, abs=2e-12)


def test_lagged_slope_recovers_a_filtered_pushing():
    times = pushing.pair_starts()[1:]
    supply = 1.2 + 0.02 * np.sin(2 * np.pi * pushing.RIPPLE_HZ * times)
    lag = np.radians(63.0)
    steps = 12e-12 * (1 + 0.3 * 0.02 * np.sin(2 * np.pi * pushing.RIPPLE_HZ * times - lag))
    push, found = pushing.lagged_slope(steps, supply, times)
    assert push / 12e-12 == pytest.approx(0.3, rel=1e-6)
    assert found == pytest.approx(63.0, abs=1e-6)


def test_lagged_slope_keeps_the_sign_of_a_falling_delay():
    times = pushing.pair_starts()[1:]
    supply = 1.2 + 0.02 * np.sin(2 * np.pi * pushing.RIPPLE_HZ * times)
    delays = 200e-12 - 100e-12 * 0.02 * np.sin(2 * np.pi * pushing.RIPPLE_HZ * times - np.radians(20.0))
    push, found = pushing.lagged_slope(delays, supply, times)
    assert push * 1e12 == pytest.approx(-100.0, rel=1e-6)
    assert found == pytest.approx(20.0, abs=1e-6)


def test_lagged_slope_refuses_samples_short_of_a_period():
    times = pushing.pair_starts()[1:5]
    supply = 1.2 + 0.02 * np.sin(2 * np.pi * pushing.RIPPLE_HZ * times)
    with pytest.raises(pushing.PushingError):
        pushing.lagged_slope(np.ones_like(times), supply, times)
