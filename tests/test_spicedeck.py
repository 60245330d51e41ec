"""Extracted device naming tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spicedeck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "drawn"


@pytest.fixture
def drawn(monkeypatch):
    monkeypatch.setattr(spicedeck, "CELLS", CASES)
    monkeypatch.setattr(spicedeck, "DRAWN", {"cell": ["cell.spice", "core.spice"]})
    text = (CASES / "extracted.spice").read_text()
    return spicedeck.schematic_names(text, "xdut", "top")


def test_transistors_take_their_schematic_names(drawn):
    assert drawn["xdut.xdrawn.x0"] == "xdut.xdrawn.xcore.xm1"
    assert drawn["xdut.xdrawn.x1"] == "xdut.xdrawn.xcore.xm1"
    assert drawn["xdut.xdrawn.x2"] == "xdut.xdrawn.xcore.xmp"
    assert drawn["xdut.xdrawn.x9"] == "xdut.xdrawn.xcore.xmg"


def test_resistor_segments_follow_their_chain(drawn):
    assert drawn["xdut.xdrawn.x3"] == "xdut.xdrawn.xcore.xrd"
    assert drawn["xdut.xdrawn.x4"] == "xdut.xdrawn.xcore.xrd"
    assert drawn["xdut.xdrawn.x5"] == "xdut.xdrawn.xr1_1"
    assert drawn["xdut.xdrawn.x6"] == "xdut.xdrawn.xr1_1"


def test_capacitors_and_dummies(drawn):
    assert drawn["xdut.xdrawn.x7"] == "xdut.xdrawn.xc1"
    assert drawn["xdut.xdrawn.x8"] == "xdut.xdrawn.dummy_x8"


def test_renamed_keeps_the_kit_suffix(drawn):
    path = "m.xdut.xdrawn.x2.msky130_fd_pr__pfet_01v8_lvt"
    assert spicedeck.renamed(path, drawn) == "m.xdut.xdrawn.xcore.xmp.msky130_fd_pr__pfet_01v8_lvt"
    assert spicedeck.renamed("xdut.xdrawn.x5.x0", drawn) == "xdut.xdrawn.xr1_1.x0"


def test_schematic_cells_are_left_alone(monkeypatch):
    monkeypatch.setattr(spicedeck, "CELLS", CASES)
    monkeypatch.setattr(spicedeck, "DRAWN", {"cell": ["cell.spice", "core.spice"]})
    text = (CASES / "cell.spice").read_text() + (CASES / "core.spice").read_text()
    text += ".subckt top a b c vdd vss\nXdrawn a b c vdd vss cell\n.ends\n"
    assert spicedeck.schematic_names(text, "xdut", "top") == {}
