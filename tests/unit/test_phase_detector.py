"""Unit tests of the phase detector sweep"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import phase_detector as pd  # noqa: E402

lw = pd.lw
SWEEPS = [sweep for ends in pd.SWEEPS.values() for sweep in ends.values()]


def test_written_deck_is_current():
    print("phase_detector: comparing the deck with the writer")
    assert pd.DECK.read_text() == pd.deck_text()


@pytest.mark.parametrize("corner", SWEEPS, ids=lambda sweep: f"{sweep.name}-{sweep.frequency / 1e9:g}")
def test_sweep_spans_the_period_with_fine_steps_near_the_switch(corner):
    where = pd.positions(corner)
    gaps = np.diff(where)
    assert where[-1] - where[0] >= corner.span - 1e-15
    assert gaps.max() <= pd.COARSE + 1e-15
    near = (where[1:] > corner.switch - pd.NEAR) & (where[:-1] < corner.switch + pd.NEAR)
    assert gaps[near].max() <= pd.FINE + 1e-15


@pytest.mark.parametrize("corner", SWEEPS, ids=lambda sweep: f"{sweep.name}-{sweep.frequency / 1e9:g}")
def test_crystal_stays_high_for_the_logic_and_low_long_enough(corner):
    assert corner.reference - pd.LOGIC_HIGH > 0.99e-9
    times = pd.schedule(corner)
    phase = (times["crossings"][pd.LEAD:] + corner.period / 2) % corner.period - corner.period / 2
    expected = (times["positions"] + corner.period / 2) % corner.period - corner.period / 2
    assert np.allclose(phase, expected, atol=1e-15)


def test_each_corner_sweeps_at_its_worst_end():
    for name, corner in pd.CORNERS.items():
        assert corner is pd.SWEEPS[name][pd.WORST_END[name]]


def test_sweep_is_found_from_the_ckv_frequency():
    assert pd.sweep_at(1.14, 3.5205e9) is pd.SWEEPS["ss"][pd.LOW_END]
    assert pd.sweep_at(1.26, 3.679e9) is pd.SWEEPS["ff"][pd.HIGH_END]
    with pytest.raises(pd.DetectorError):
        pd.sweep_at(1.2, 3.6e9)


def test_coil_resistance_is_the_winding_and_every_deck_uses_it():
    resistance = pd.coil_resistance()
    assert resistance == pytest.approx(2.262)
    counter = (ROOT / "benches" / "counter.sp").read_text()
    assert float(re.search(r"coil_r=(\S+)", counter)[1]) == resistance
    assert f"coil_r={resistance:g}" in pd.deck_text()


def test_coil_without_winding_fails(tmp_path):
    coil = tmp_path / "coil.sp"
    coil.write_text("* coil\n.subckt coil P N\nL1 P N 1n\n.ends\n")
    with pytest.raises(pd.DetectorError):
        pd.coil_resistance(coil)


def test_thermometer_and_midrail_levels():
    vdd = 1.2
    levels = [1.2] * 5 + [0.9, 0.3, 0.2] + [0.0] * 58
    assert pd.tdc_ones(levels, vdd) == 6
    assert pd.midrail(levels, vdd) == 2
    assert pd.midrail([1.2] * 10 + [0.0] * 56, vdd) == 0
    assert pd.tdc_ones([0.0] * 66, vdd) == 0


@pytest.mark.parametrize("bits, count", [((0, 0, 0, 0, 0), 0), ((0, 0, 1, 1, 1), 3), ((1, 1, 1, 1, 1), 5),
                                         ((1, 1, 1, 0, 0), 7), ((1, 0, 0, 0, 0), 9)])
def test_johnson_decode(bits, count):
    assert lw.johnson_count(bits) == count


def test_illegal_johnson_word_is_none():
    assert lw.johnson_count((0, 1, 0, 1, 0)) is None


PERIOD = 1 / 3.52e9
STEP = 15e-12
CYCLES = 21


def synthetic(positions, switch=60e-12, delay=100e-12, offset=150e-12):
    """Captures of an ideal detector and its CKV edges: CKR a fixed delay after the launching
    rising edge, the count the falling edges before it modulo 10, and the ones linear in the interval."""
    ckv_rise = np.arange(0, len(positions) * CYCLES + 10) * PERIOD
    ckv_fall = ckv_rise + PERIOD / 2
    rows = []
    for index, position in enumerate(positions):
        first = 4 + index * CYCLES
        fref = ckv_rise[first] + position
        launch = ckv_rise[first + (2 if position < switch else 3)]
        ckr = launch + delay
        rows.append({"position": position, "fref": fref, "ckr": ckr, "launch": launch,
                     "ones": (ckr - fref - offset) / STEP,
                     "count": int(np.count_nonzero(ckv_fall < launch)) % 10})
    return rows, ckv_rise, ckv_fall


POSITIONS = np.arange(-100e-12, 270e-12, 5e-12)


def test_ideal_detector_decodes_to_a_line():
    print("phase_detector: decoding an ideal detector")
    rows, rise, fall = synthetic(POSITIONS)
    errors, step, period, residual, valid = pd.decode(rows, rise, fall)
    assert errors == 0
    assert step == pytest.approx(STEP, rel=1e-6)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert pd.inl(residual, valid) < 1e-15


def test_one_code_off_gives_one_step_of_inl():
    rows, rise, fall = synthetic(POSITIONS)
    rows[30]["ones"] += 1
    _, _, _, residual, valid = pd.decode(rows, rise, fall)
    assert pd.inl(residual, valid) == pytest.approx(STEP, rel=0.05)
    assert residual[30] < 0


def test_one_count_off_gives_a_period_of_inl_and_two_errors():
    rows, rise, fall = synthetic(POSITIONS)
    rows[40]["count"] = (rows[40]["count"] + 1) % 10
    errors, _, _, residual, valid = pd.decode(rows, rise, fall)
    assert errors == 2
    assert pd.inl(residual, valid) == pytest.approx(PERIOD, rel=0.05)
    assert residual[40] > 0


def test_counting_rising_edges_would_miscount():
    rows, rise, fall = synthetic(POSITIONS)
    errors, *_ = pd.decode(rows, fall, rise)
    assert errors > len(rows) / 2


def test_illegal_word_is_an_error_and_left_out_of_the_inl():
    rows, rise, fall = synthetic(POSITIONS)
    rows[10]["count"] = None
    errors, _, _, residual, valid = pd.decode(rows, rise, fall)
    assert errors == 1
    assert not valid[10]
    assert pd.inl(residual, valid) < 1e-15


def test_code_falling_with_the_interval_fails():
    rows, rise, fall = synthetic(POSITIONS)
    for row in rows:
        row["ones"] = -row["ones"]
    with pytest.raises(pd.DetectorError):
        pd.decode(rows, rise, fall)


@pytest.mark.parametrize("residual, masked", [([1.0, -3.0, 2.0], 2.0), ([-3.0, 1.0, 2.0], 3.0)])
def test_inl_takes_the_largest_distance_in_either_order(residual, masked):
    assert pd.inl(residual, [True, True, True]) == 3.0
    assert pd.inl(residual, [True, False, True]) == masked


def test_inl_without_a_valid_capture_fails():
    with pytest.raises(pd.DetectorError):
        pd.inl([1.0, 2.0], [False, False])


def test_switch_outside_the_fine_steps_fails():
    corner = pd.SWEEPS["tt"][pd.LOW_END]
    where = pd.positions(corner)
    rows, _, _ = synthetic(where, switch=corner.switch + 70e-12)
    found = pd.switches(rows, PERIOD)
    assert len(found) == 1
    with pytest.raises(pd.DetectorError):
        pd.check_steps(rows, found)


def test_switch_inside_the_fine_steps_passes():
    corner = pd.SWEEPS["tt"][pd.LOW_END]
    where = pd.positions(corner)
    rows, _, _ = synthetic(where, switch=corner.switch + 3e-12)
    found = pd.switches(rows, PERIOD)
    assert abs(found[0] - corner.switch - 3e-12) < pd.FINE
    pd.check_steps(rows, found)


LOG = """dco_f_ghz = 3.5231e+00
tank_amplitude_v = 2.46e-01
tank_mean_v = 3.13e-01
tank_early_v = 2.47e-01
"""


def test_tank_figures_are_read_from_the_log(tmp_path):
    (tmp_path / pd.LOG).write_text(LOG)
    figures = pd.tank_figures(tmp_path)
    assert figures["dco_f_ghz"] == pytest.approx(3.5231)
    assert figures["tank_amplitude_v"] == pytest.approx(0.246)
    pd.check_tank(figures, pd.SWEEPS["ss"][pd.LOW_END])


@pytest.mark.parametrize("text", ["", LOG.replace("tank_amplitude_v", "tank_amp"), LOG.replace("3.5231e+00", "three")])
def test_missing_or_garbled_tank_figure_fails(tmp_path, text):
    (tmp_path / pd.LOG).write_text(text)
    with pytest.raises(pd.DetectorError):
        pd.tank_figures(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(pd.DetectorError):
        pd.tank_figures(tmp_path)


@pytest.mark.parametrize("change", [{"dco_f_ghz": 3.56}, {"dco_f_ghz": 3.48}, {"tank_amplitude_v": 0.01},
                                    {"tank_early_v": 0.2}])
def test_tank_off_frequency_or_unsettled_fails(change):
    figures = {"dco_f_ghz": 3.5231, "tank_amplitude_v": 0.246, "tank_mean_v": 0.313, "tank_early_v": 0.247} | change
    with pytest.raises(pd.DetectorError):
        pd.check_tank(figures, pd.SWEEPS["ss"][pd.LOW_END])


def test_missing_waves_fail(tmp_path):
    (tmp_path / pd.LOG).write_text(LOG)
    with pytest.raises(pd.DetectorError):
        pd.read_captures(tmp_path, 1.2)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / pd.LOG).write_text(LOG)
    (tmp_path / pd.WAVES).write_text("0 1 2\nnot a number\n")
    with pytest.raises(lw.WaveError):
        pd.read_captures(tmp_path, 1.2)


def test_stop_timing_matches_each_ckr_edge_with_its_own_tail_edge():
    ckr = np.array([1e-9, 7e-9])
    head = ckr + 50e-12
    tail = head + 65 * 52e-12
    start, delay = pd.stop_timing(head, tail, ckr, ckr[1])
    assert start == head[1]
    assert delay == pytest.approx(52e-12)
    assert pd.stop_timing(head, tail[:1], ckr, ckr[1])[1] is None
