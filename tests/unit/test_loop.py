"""Unit tests of the loop bench's deck helpers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "loop"))
import loop  # noqa: E402


def test_nodesets_keep_node_voltages_and_drop_currents(tmp_path):
    listing = tmp_path / "operating_point.txt"
    listing.write_text("ckv = 1.1117734595e+00\nvsupply#branch = -3.2e-03\nxana.xdco.tail = 6.5e-01\n\n")
    lines = loop.nodesets(listing).splitlines()
    assert lines == [".nodeset v(ckv)=1.11177", ".nodeset v(xana.xdco.tail)=0.65"]


def test_nodesets_refuse_garbled_missing_and_empty_listings(tmp_path):
    listing = tmp_path / "operating_point.txt"
    listing.write_text("ckv = 1.1\ntp is 0.5\n")
    with pytest.raises(loop.BenchError, match="unreadable"):
        loop.nodesets(listing)
    listing.write_text("ckv = nan\n")
    with pytest.raises(loop.BenchError, match="nan"):
        loop.nodesets(listing)
    listing.write_text("vsupply#branch = 1e-3\n")
    with pytest.raises(loop.BenchError, match="no node voltages"):
        loop.nodesets(listing)
    with pytest.raises(loop.BenchError, match="no operating point"):
        loop.nodesets(tmp_path / "absent.txt")


def test_operating_point_deck_swaps_only_the_control_block():
    deck = "* title\nr1 a 0 1k\n.control\ntran 1p 1n\nwrdata w.txt v(a)\n.endc\n.end\n"
    solved = loop.operating_point_deck(deck)
    assert solved == "* title\nr1 a 0 1k\n.control\nop\nprint all > operating_point.txt\n.endc\n.end\n"



def test_tdc_deck_without_dither_keeps_the_ramp_pairs(monkeypatch):
    monkeypatch.setattr(loop, "stdcells", lambda: "stdcells.spice")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    plain, dithered = loop.tdc_deck(env, dither=False), loop.tdc_deck(env)
    assert plain.splitlines()[1:4] == [".include header.spice", ".include cells.spice", ".include stdcells.spice"]
    assert "vdither" not in plain and "vdither" in dithered

    # Every FREF and CKR edge of the plain deck comes at the same time in the model bench's copy
    def edges(deck, source):
        block = deck.split(f"{source} ")[1].split("\n+ ", 1)[1].split(")")[0]
        return block.split()
    for source in ("vfref", "vckr", "vckr2"):
        plain_edges, dithered_edges = edges(plain, source), edges(dithered, source)
        assert len(plain_edges) < len(dithered_edges)
        assert dithered_edges[:len(plain_edges)] == plain_edges
