"""Unit tests of the DCO phase noise arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "dco_noise"))
import dco_noise  # noqa: E402

PERIOD = 1 / 3.6e9


def synthetic_pair(steps, times, settle=0.3 * PERIOD, points_per_cycle=50, cycles=None):
    """A sine and a copy that takes the given phase steps at the given times, each settling exponentially."""
    stop = times[-1] + (times[1] - times[0]) + 2 * PERIOD if cycles is None else cycles * PERIOD
    t = np.arange(0, stop, PERIOD / points_per_cycle)
    excess = np.zeros_like(t)
    for moment, step in zip(times, steps):
        after = t > moment
        excess[after] += step * (1 - np.exp(-(t[after] - moment) / settle))
    omega = 2 * np.pi / PERIOD
    return t, np.sin(omega * t), np.sin(omega * t + excess)


def test_phase_steps_recover_known_steps_of_both_signs():
    print("phase steps from a synthetic sine with known steps")
    times = dco_noise.kick_times(3 * PERIOD, PERIOD, count=8, spacing=5)
    steps = np.array([1e-3, -2e-3, 0.5e-3, 3e-3, -1e-3, 0.0, 2e-3, -0.7e-3])
    t, reference, kicked = synthetic_pair(steps, times)
    found, movement = dco_noise.phase_steps(t, reference, kicked, times, PERIOD)
    assert len(found) == len(steps)
    assert found == pytest.approx(steps, abs=2e-6)
    assert movement < 1e-5


def test_phase_steps_tell_the_sign_and_a_factor_of_two():
    times = dco_noise.kick_times(3 * PERIOD, PERIOD, count=4, spacing=5)
    t, reference, kicked = synthetic_pair([1e-3] * 4, times)
    single, _ = dco_noise.phase_steps(t, reference, kicked, times, PERIOD)
    t, reference, kicked = synthetic_pair([2e-3] * 4, times)
    double, _ = dco_noise.phase_steps(t, reference, kicked, times, PERIOD)
    assert np.all(single > 0)
    assert double / single == pytest.approx(np.full(4, 2.0), rel=1e-3)
    swapped, _ = dco_noise.phase_steps(t, kicked, reference, times, PERIOD)
    assert swapped == pytest.approx(-double, abs=1e-6)


def test_phase_steps_report_a_window_that_has_not_settled():
    times = dco_noise.kick_times(3 * PERIOD, PERIOD, count=4, spacing=5)
    t, reference, kicked = synthetic_pair([1e-3] * 4, times, settle=3 * PERIOD)
    _, movement = dco_noise.phase_steps(t, reference, kicked, times, PERIOD)
    assert movement > 1e-4


def test_phase_steps_refuse_a_run_that_ends_early():
    times = dco_noise.kick_times(3 * PERIOD, PERIOD, count=4, spacing=5)
    t, reference, kicked = synthetic_pair([1e-3] * 4, times, cycles=20)
    with pytest.raises(dco_noise.NoiseError, match="ends before"):
        dco_noise.phase_steps(t, reference, kicked, times, PERIOD)


def test_kick_phases_step_through_the_cycle():
    times = dco_noise.kick_times(10.05 * PERIOD, PERIOD, count=8, spacing=5)
    t = np.arange(0, times[-1] + 2 * PERIOD, PERIOD / 200)
    rises = dco_noise.crossings(t, np.sin(2 * np.pi * t / PERIOD))
    angles = dco_noise.phase_of(times, rises, PERIOD)
    assert angles == pytest.approx(2 * np.pi * (np.arange(8) / 8 + 0.05), abs=1e-3)
    with pytest.raises(dco_noise.NoiseError, match="first rising"):
        dco_noise.phase_of(np.array([0.1 * PERIOD]), rises, PERIOD)


def test_kick_source_carries_its_charge():
    times = np.array([1e-9, 2e-9])
    points = np.array(dco_noise.kick_source(times, 4e-15, 5e-12))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(8e-15, rel=1e-9)


def test_ltv_sum_matches_a_hand_computed_case():
    print("LTV sum against hand-computed cases")
    angles = 2 * np.pi * np.arange(16) / 16
    sensitivity_p = 1e11 * np.sin(angles)
    sensitivity_n = 1e11 * np.sin(angles + np.pi)
    density = np.full(16, 1e-21)

    # Uncorrelated nodes: mean(h^2) S for each, 1e22 * 0.5 * 1e-21 * 2 = 10
    uncorrelated = dco_noise.ltv_density(sensitivity_p, sensitivity_n, density, density, 2 * density)
    assert uncorrelated == pytest.approx(10.0, rel=1e-9)
    assert dco_noise.ssb_dbc(uncorrelated, 1e6) == pytest.approx(-128.974, abs=1e-3)

    # A floating source, fully anticorrelated, doubles it
    floating = dco_noise.ltv_density(sensitivity_p, sensitivity_n, density, density, 4 * density)
    assert floating == pytest.approx(20.0, rel=1e-9)

    # The same current into both nodes cancels on a differential ISF
    common = dco_noise.ltv_density(sensitivity_p, sensitivity_n, density, density, 0 * density)
    assert common == pytest.approx(0.0, abs=1e-9)


def test_ltv_of_a_sine_isf_matches_leeson_with_a_noise_factor_of_one():
    temperature, inductance, quality, amplitude, carrier = 300.0, 1e-9, 10.0, 0.9, 3.6e9
    omega = 2 * np.pi * carrier
    capacitance = 1 / (omega ** 2 * inductance)
    parallel = quality * omega * inductance
    angles = 2 * np.pi * np.arange(64) / 64

    # A floating tank resistor with a sinusoidal differential ISF
    gamma = np.sin(angles) / (capacitance * amplitude)
    density = np.full(64, 4 * dco_noise.BOLTZMANN * temperature / parallel)
    rate = dco_noise.ltv_density(gamma / 2, -gamma / 2, density, density, 4 * density)
    ltv = dco_noise.ssb_dbc(rate, 1e6)
    leeson = dco_noise.leeson_dbc(1.0, temperature, amplitude ** 2 / (2 * parallel), quality, carrier, 1e6)
    assert ltv == pytest.approx(leeson, abs=0.01)


def test_ssb_refuses_a_density_that_is_not_positive():
    for value in (0.0, -1.0, float("nan")):
        with pytest.raises(dco_noise.NoiseError, match="not positive"):
            dco_noise.ssb_dbc(value, 1e6)


def test_periodic_interpolation_wraps_the_cycle():
    angles = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert dco_noise.periodic_interpolate(angles, values, [2.0, 3.0]) == pytest.approx([2.0, 2.5])
    wrapped = 4.0 + (1.0 - 4.0) * (2 * np.pi - 6.0 + 0.2) / (2 * np.pi - 6.0 + 0.5)
    assert dco_noise.periodic_interpolate(angles, values, [0.2]) == pytest.approx([wrapped])


def test_settling_check_takes_a_steady_swing_and_refuses_a_growing_one():
    t = np.arange(0, 40 * PERIOD, PERIOD / 50)
    steady = 0.9 * np.sin(2 * np.pi * t / PERIOD)
    amplitude, period = dco_noise.check_settled(t, steady, t[-1])
    assert amplitude == pytest.approx(0.9, rel=5e-3)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    growing = steady * (1 + t / t[-1])
    with pytest.raises(dco_noise.NoiseError, match="STARTUP_NS"):
        dco_noise.check_settled(t, growing, t[-1])
    with pytest.raises(dco_noise.NoiseError, match="did not start"):
        dco_noise.check_settled(t, np.zeros_like(t) + 0.1, t[-1])


def test_densities_are_read_and_a_missing_or_garbled_one_fails():
    lines = [f"density {point} {output} 1.5E-11 2.5E-12" for point in range(2) for output in "pnd"]
    found = dco_noise.read_densities("\n".join(lines), 2)
    assert found[1, "d"] == (1.5e-11, 2.5e-12)
    with pytest.raises(dco_noise.NoiseError, match="bias point 1 output d"):
        dco_noise.read_densities("\n".join(lines[:-1]), 2)
    garbled = lines[:-1] + ["density 1 d 1.5E-11 2.5E-1x"]
    with pytest.raises(dco_noise.NoiseError, match="unreadable"):
        dco_noise.read_densities("\n".join(garbled), 2)


def test_coil_values_and_temperature_come_from_the_netlist_and_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt coil P N\nL1 P MID 1n $ coil\nR1 MID N 2.262\nC1 P 0 30f\n.ends coil\n")
    assert dco_noise.coil_values(netlist) == pytest.approx((1e-9, 2.262))
    netlist.write_text(".subckt other P N\nR1 P N 1k\n.ends other\n")
    with pytest.raises(dco_noise.NoiseError, match="no coil"):
        dco_noise.coil_values(netlist)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 105\n.param vdd=1.14\n")
    assert dco_noise.header_temperature(header) == 105.0
    header.write_text("* ss\n.param vdd=1.14\n")
    with pytest.raises(dco_noise.NoiseError, match="no .temp"):
        dco_noise.header_temperature(header)
    with pytest.raises(dco_noise.NoiseError, match="unreadable value"):
        dco_noise.si_value("1..5q")


def test_waveform_files_with_the_wrong_shape_fail(tmp_path):
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.zeros((20, 4)))
    assert len(dco_noise.read_waves(path, 2)[1]) == 2
    with pytest.raises(dco_noise.NoiseError, match="columns"):
        dco_noise.read_waves(path, 4)
    with pytest.raises(dco_noise.NoiseError, match="unreadable"):
        dco_noise.read_waves(tmp_path / "absent.txt", 2)


def test_grid_density_takes_the_sparser_kick_in_either_order():
    period = PERIOD
    times = np.array([2 * period, 6 * period])
    dense = np.arange(0, 4 * period, period / 300)
    sparse = np.arange(4 * period, 9 * period, period / 100)
    t = np.concatenate([dense, sparse])
    assert dco_noise.grid_density(t, times, period) == pytest.approx(100, rel=0.02)
    swapped = np.concatenate([np.arange(0, 4 * period, period / 100), np.arange(4 * period, 9 * period, period / 300)])
    assert dco_noise.grid_density(swapped, times, period) == pytest.approx(100, rel=0.02)
