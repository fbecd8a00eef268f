"""Unit tests of the DCO pushing fit"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "model"))
import dco_pushing  # noqa: E402

F0 = 3.58e9
RIPPLE = 10e6


def tank(in_phase, quadrature, drift=0.0, stop=106e-9):
    """A tank sine whose frequency carries a known modulation at the ripple and a slow drift."""
    omega = 2 * np.pi * RIPPLE
    time = np.arange(0, stop, 1 / F0 / 40)
    phase = (F0 * time + drift * time ** 2 / 2 + in_phase * (1 - np.cos(omega * time)) / omega
             + quadrature * np.sin(omega * time) / omega + 0.3)
    return time, np.sin(2 * np.pi * phase)


def edges(in_phase, quadrature, drift=0.0):
    time, value = tank(in_phase, quadrature, drift)
    return dco_pushing.rising_crossings(time, value)


def test_fit_recovers_a_known_modulation_and_its_phase():
    reference = edges(0, 0)
    rippled = edges(140e3, -50e3)
    keep = reference > 5e-9
    fit = dco_pushing.fit_modulation(rippled[keep], reference[keep], RIPPLE)
    assert fit["in_phase_hz"] == pytest.approx(140e3, rel=0.01)
    assert fit["quadrature_hz"] == pytest.approx(-50e3, rel=0.02)
    assert dco_pushing.pushing(fit, 0.02) == pytest.approx(np.hypot(140e3, 50e3) / 0.02 / 1e6, rel=0.01)


def test_common_drift_drops_out_of_the_difference():
    reference = edges(0, 0, drift=2e15)
    rippled = edges(-100e3, 0, drift=2e15)
    keep = reference > 5e-9
    fit = dco_pushing.fit_modulation(rippled[keep], reference[keep], RIPPLE)
    assert dco_pushing.pushing(fit, 0.02) == pytest.approx(-5.0, rel=0.01)


def test_timing_noise_at_the_edges_is_not_differentiated():
    generator = np.random.default_rng(7)
    reference = edges(0, 0)
    rippled = edges(40e3, 0)
    keep = reference > 5e-9
    noisy = rippled + generator.normal(0, 30e-15, len(rippled))
    fit = dco_pushing.fit_modulation(noisy[keep], reference[keep], RIPPLE)
    assert fit["in_phase_hz"] == pytest.approx(40e3, abs=2e3)


def test_a_window_shorter_than_one_ripple_period_is_refused():
    reference = edges(0, 0)
    keep = (reference > 5e-9) & (reference < 60e-9)
    with pytest.raises(dco_pushing.PushingError, match="ripple periods"):
        dco_pushing.fit_modulation(reference[keep], reference[keep], RIPPLE)


def test_split_core_feeds_the_quiet_rail_from_a_port_of_its_own(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco_core VDD VSS VBP TP TN\nXMT TAIL VBP VDD VDD sg13_lv_pmos w=1u l=1u\n"
                       "XRAIL VDD VSS QUIET dco_rail\n.ends dco_core\n")
    split = dco_pushing.split_core(netlist)
    assert split.splitlines()[0] == ".subckt dco_core_split VDD RAIL VSS VBP TP TN"
    assert "XRAIL RAIL VSS QUIET dco_rail" in split
    assert "XMT TAIL VBP VDD VDD" in split
    netlist.write_text(".subckt dco_core VDD VSS VBP TP TN\n.ends dco_core\n")
    with pytest.raises(dco_pushing.PushingError, match="dco_rail"):
        dco_pushing.split_core(netlist)
