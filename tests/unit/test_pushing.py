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


def test_ckv_bursts_run_ahead_of_each_fref_edge():
    points = pushing.ckv_bursts().replace("\n+ ", " ").split()
    rises = np.array([float(value[:-1]) for value in points[2::8]]) * 1e-12
    for start in pushing.pair_starts():
        ahead = rises[(rises > start - pushing.T_DCO * (pushing.BURST_LEAD + 1)) & (rises < start)]
        assert len(ahead) == pushing.BURST_LEAD
        after = rises[rises > start][0]
        assert (after - start) / pushing.T_DCO == pytest.approx(pushing.BURST_DELAY, abs=1e-3)


def test_check_agreement_fits_the_difference_of_the_two_runs(tmp_path):
    """Two synthetic runs of the check deck: the rippled one's interval moves by 300 ps/V in phase
    with the supply, on top of a drift that the run without ripple shares."""
    vdd, step = 1.2, 0.2e-12
    time = np.arange(0, pushing.pair_starts()[-1] + pushing.PAIR_SPACING, step)
    drift = 2e-12 * time / time[-1]

    def edges_wave(rises, width):
        wave = np.zeros_like(time)
        for rise in rises:
            wave[(time >= rise) & (time < rise + width)] = vdd
        return wave

    for name, ripple in (("still", 0.0), ("ripple", pushing.RIPPLE_V)):
        starts = pushing.pair_starts()
        phase = 2 * np.pi * pushing.RIPPLE_HZ * (time - (starts[1] + starts[-1]) / 2)
        supply = vdd + ripple * np.sin(phase)
        at = vdd + ripple * np.sin(2 * np.pi * pushing.RIPPLE_HZ * (starts - (starts[1] + starts[-1]) / 2))
        ckv_rises = np.concatenate([start + (np.arange(-2, 4) + 0.7) * pushing.T_DCO for start in starts])
        launch = starts + 1.7 * pushing.T_DCO
        ckr = launch + 100e-12
        shift = 300e-12 * (at - vdd) + np.interp(starts, time, drift)
        waves = {"vdd": supply, "fref": edges_wave(starts, 1e-9), "ckv": edges_wave(ckv_rises, pushing.T_DCO / 2),
                 "ckr": edges_wave(ckr, 1e-9), "s0": edges_wave(starts + 500e-12, 1e-9),
                 "p0": edges_wave(launch + 300e-12 + shift, 1e-9), "s20": edges_wave(starts + 1000e-12, 1e-9),
                 "p20": edges_wave(launch + 500e-12 + shift, 1e-9)}
        np.savetxt(tmp_path / pushing.CHECK_WAVES[name],
                   np.column_stack([column for node in pushing.TDC_WAVES for column in (time, waves[node])]))
    figures = pushing.analyse_check(tmp_path, vdd)
    assert figures["tdc_interval_push_check_ps_per_v"] == pytest.approx(300.0, rel=0.02)
    assert abs(figures["tdc_interval_push_check_lag_deg"]) < 2.0
