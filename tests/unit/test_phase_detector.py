"""Unit tests of the phase detector sweep"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import phase_detector as pd  # noqa: E402


@pytest.mark.parametrize("name", ["ss", "tt", "ff"])
def test_sweep_spans_the_period_with_fine_steps_near_the_switch(name):
    corner = pd.CORNERS[name]
    where = pd.positions(corner)
    gaps = np.diff(where)
    assert where[-1] - where[0] >= pd.SPAN - 1e-15
    assert gaps.max() <= pd.COARSE + 1e-15
    near = (where[1:] > corner.switch - pd.NEAR) & (where[:-1] < corner.switch + pd.NEAR)
    assert gaps[near].max() <= pd.FINE + 1e-15


def test_crystal_crossings_follow_the_positions():
    corner = pd.CORNERS["tt"]
    times = pd.schedule(corner)
    phase = (times["crossings"][pd.LEAD:] + pd.PERIOD / 2) % pd.PERIOD - pd.PERIOD / 2
    expected = (times["positions"] + pd.PERIOD / 2) % pd.PERIOD - pd.PERIOD / 2
    assert np.allclose(phase, expected, atol=1e-15)


def rows_for(positions, switch, period=pd.PERIOD):
    """Captures of an ideal detector: CKR moves one period later where FREF passes the switch."""
    rows = []
    for index, position in enumerate(positions):
        fref = 1e-9 + index * 10 * period + position
        launch = 1e-9 + index * 10 * period + (2 if position < switch else 3) * period
        ckr = launch + 100e-12
        rows.append({"position": position, "fref": fref, "ckr": ckr, "launch": launch, "count": 0, "ones": 0})
    return rows


def test_switch_outside_the_fine_steps_fails():
    corner = pd.CORNERS["tt"]
    where = pd.positions(corner)
    found = pd.switches(rows_for(where, corner.switch + 70e-12), pd.PERIOD)
    assert len(found) == 1
    with pytest.raises(pd.DetectorError):
        pd.check_steps(rows_for(where, 0), found)


def test_switch_inside_the_fine_steps_passes():
    corner = pd.CORNERS["tt"]
    where = pd.positions(corner)
    rows = rows_for(where, corner.switch + 3e-12)
    found = pd.switches(rows, pd.PERIOD)
    assert abs(found[0] - corner.switch - 3e-12) < pd.FINE
    pd.check_steps(rows, found)
