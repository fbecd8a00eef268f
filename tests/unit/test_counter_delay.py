"""Unit tests of the loop bench's counter delay deck"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import loop  # noqa: E402

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_counter_delay_without_preset_decks_fails(tmp_path):
    print("counter_delay: no preset DCO deck")
    with pytest.raises(loop.BenchError, match="no preset DCO deck"):
        loop.counter_delay(ENV, 1.2, tmp_path)


def test_counter_delay_with_a_garbled_preset_log_fails(tmp_path):
    print("counter_delay: preset log without a frequency")
    (tmp_path / "dco_cb16_ab8_tb32.log").write_text("f_ghz is missing\n")
    with pytest.raises(loop.BenchError, match="f_ghz"):
        loop.counter_delay(ENV, 1.2, tmp_path)


def test_counter_delay_deck_takes_every_value():
    print("counter_delay: filling the deck")
    deck = loop.fill(loop.HERE / "counter_delay.sp", {
        "HEADER": "h", "NETLIST": "n", "STDCELLS": "s", "CODES": loop.code_sources(16, 8, 32), "COIL_R": "2.262",
        "DCO_STEP": "5.5p", "FREQ": "3.612e9", "STOP": "4n"})
    assert "alterparam tank_amplitude=$&tank_amplitude_v" in deck
    assert "rtp tps tp {coil_r}" in deck
    assert "coil_r=2.262" in deck
