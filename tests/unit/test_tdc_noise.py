"""Unit tests of the TDC stage noise estimate"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "model"))
import tdc_noise  # noqa: E402

KELVIN = 300.0
MOMENTS = np.linspace(0, 30e-12, 8)


def test_stage_jitter_adds_kt_over_c_and_the_white_charge():
    # 50 uA at 20 mV/ps is 2.5 fF: kTC 1.035e-35 C^2 and 4e-24 A^2/Hz over 30 ps 6e-35 C^2
    white = np.full(8, 4e-24)
    jitter = tdc_noise.stage_jitter(white, np.zeros(8), MOMENTS, 50e-6, 2e10, KELVIN)
    assert jitter * 1e12 == pytest.approx(0.16773, rel=1e-3)
    doubled = tdc_noise.stage_jitter(2 * white, np.zeros(8), MOMENTS, 50e-6, 2e10, KELVIN)
    assert doubled * 1e12 == pytest.approx(math.sqrt(1.035e-35 + 12e-35) / 2.5e-15 / 2e10 * 1e12, rel=1e-3)


def test_stage_jitter_adds_the_flicker_amplitude_over_the_window():
    white = np.full(8, 1e-30)
    flicker = np.full(8, 1e-22)
    charge = 1.035e-35 + 1e-30 * 30e-12 / 2 + 1e-22 * 1e6 * (30e-12) ** 2 * math.log(1 / (2 * math.pi * 1e3 * 30e-12))
    jitter = tdc_noise.stage_jitter(white, flicker, MOMENTS, 50e-6, 2e10, KELVIN)
    assert jitter == pytest.approx(math.sqrt(charge) / 2.5e-15 / 2e10, rel=1e-3)


@pytest.mark.parametrize("white, current, rate", [
    (np.full(8, np.nan), 50e-6, 2e10), (np.full(8, -1e-24), 50e-6, 2e10), (np.full(8, 4e-24), 0.0, 2e10),
    (np.full(8, 4e-24), 50e-6, -2e10), (np.full(7, 4e-24), 50e-6, 2e10)])
def test_stage_jitter_refuses_a_bad_point(white, current, rate):
    with pytest.raises(tdc_noise.TdcNoiseError):
        tdc_noise.stage_jitter(white, np.zeros(len(white)), MOMENTS, current, rate, KELVIN)


STAGES = {("rise", "start"): 0.2e-12, ("rise", "stop"): 0.1e-12, ("fall", "start"): 0.4e-12, ("fall", "stop"): 0.3e-12}


def test_interval_jitter_takes_falling_edge_stages_first_and_the_paths_once():
    paths = 14 * 0.4 ** 2
    assert tdc_noise.interval_jitter(STAGES, 0) * 1e12 == pytest.approx(math.sqrt(paths))
    # stages 1 and 3 fall and stage 2 rises
    expected = math.sqrt(2 * (0.4 ** 2 + 0.3 ** 2) + (0.2 ** 2 + 0.1 ** 2) + paths)
    assert tdc_noise.interval_jitter(STAGES, 3) * 1e12 == pytest.approx(expected)
    swapped = {("rise", line): STAGES["fall", line] for line in ("start", "stop")} | {
        ("fall", line): STAGES["rise", line] for line in ("start", "stop")}
    other = math.sqrt(2 * (0.2 ** 2 + 0.1 ** 2) + (0.4 ** 2 + 0.3 ** 2) + paths)
    assert tdc_noise.interval_jitter(swapped, 3) * 1e12 == pytest.approx(other)


def test_interval_jitter_refuses_a_code_outside_the_line_and_a_missing_stage():
    with pytest.raises(tdc_noise.TdcNoiseError, match="outside"):
        tdc_noise.interval_jitter(STAGES, 66)
    with pytest.raises(tdc_noise.TdcNoiseError, match="missing"):
        tdc_noise.interval_jitter({key: value for key, value in STAGES.items() if key != ("fall", "stop")}, 3)


def test_edge_window_runs_from_departure_to_mid_supply_both_ways():
    time = np.linspace(0, 300e-12, 3001)
    ramp = np.clip((time - 100e-12) / 60e-12, 0, 1) * 1.2
    window, rising = tdc_noise.edge_window(time, ramp, 1.2)
    assert rising
    assert window[0] == pytest.approx(101.2e-12, abs=0.05e-12)
    assert window[-1] == pytest.approx(130e-12, abs=0.05e-12)
    window, rising = tdc_noise.edge_window(time, 1.2 - ramp, 1.2)
    assert not rising
    assert window[-1] == pytest.approx(130e-12, abs=0.05e-12)
    with pytest.raises(tdc_noise.TdcNoiseError, match="does not switch"):
        tdc_noise.edge_window(time, np.full_like(time, 1.2), 1.2)


def point_lines(skip=None, garble=None):
    lines = []
    for stage, line in tdc_noise.CASES:
        for index in range(tdc_noise.POINTS):
            text = f"held {stage} {line} {index} 2.0e-10 1.0e-11"
            if (stage, line, index) == garble:
                text = f"held {stage} {line} {index} 2.0e-10 nan-ish"
            if (stage, line, index) != skip:
                lines.append(text)
        lines.append(f"current {stage} {line} -5.0e-05")
    return "\n".join(lines)


def test_read_points_takes_every_point_and_the_current_magnitude():
    densities, currents = tdc_noise.read_points(point_lines())
    assert densities["fall", "stop", 7] == (2e-10, 1e-11)
    assert currents["rise", "start"] == pytest.approx(5e-5)


def test_read_points_refuses_a_missing_or_garbled_point():
    with pytest.raises(tdc_noise.TdcNoiseError, match="fall-edge stage's stop line"):
        tdc_noise.read_points(point_lines(skip=("fall", "stop", 3)))
    with pytest.raises(tdc_noise.TdcNoiseError):
        tdc_noise.read_points(point_lines(garble=("rise", "start", 0)))
