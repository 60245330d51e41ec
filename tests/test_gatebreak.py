"""Follower gate break tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gatebreak  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gate"


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start + 1:end]


def test_extracted_followers_move_to_the_driven_side():
    text, driving, driven, source, shunt = gatebreak.break_follower_gate((CASES / "extracted.spice").read_text())
    body = subcircuit(text, "stage1")
    assert (driving, driven, source, shunt) == ("xcore_gf", "xcore_gf_follower", "vgate", "igate")
    assert "X1 xcore_d xcore_gf_follower x x sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5" in body
    assert "X2 x xcore_gf_follower xcore_d x sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5" in body
    assert "Vgate xcore_gf_follower xcore_gf dc 0 ac 0" in body
    assert "Igate 0 xcore_gf dc 0 ac 0" in body


def test_extracted_dda_side_keeps_the_gate():
    text, *_ = gatebreak.break_follower_gate((CASES / "extracted.spice").read_text())
    body = subcircuit(text, "stage1")
    # the fold cascode drains onto gf, and a pfet gated by gf with its well at vdd is no follower
    assert "X3 xcore_gf xcore_vcp xcore_nb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5" in body
    assert "X4 xcore_o xcore_gf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1" in body
    assert "X5 xcore_gf vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20" in body
    assert sum("xcore_gf_follower" in line for line in body) == 3


def test_schematic_core_is_copied_for_stage1_alone():
    text, driving, driven, source, shunt = gatebreak.break_follower_gate((CASES / "schematic.spice").read_text())
    assert (driving, driven, source, shunt) == ("xcore.gf", "xcore.gf_follower", "xcore.vgate", "xcore.igate")
    assert "Xcore bp y1 x xs vr bp lp vdd vss dvccta_gate_break" in subcircuit(text, "stage1")
    assert "Xcore lp y1 x2 xs2 vr bp ibp vdd vss dvccta" in subcircuit(text, "stage2")
    original = subcircuit(text, "dvccta")
    assert any(line.startswith("XMF d gf x x ") for line in original)
    copy = subcircuit(text, "dvccta_gate_break")
    assert any(line.startswith("XMF d gf_follower x x ") for line in copy)
    assert "Vgate gf_follower gf dc 0 ac 0" in copy


def test_a_cell_without_a_follower_fails():
    text = (CASES / "schematic.spice").read_text().replace("XMF d gf x x", "XMF d gf x vdd")
    with pytest.raises(gatebreak.BreakError):
        gatebreak.break_follower_gate(text)
    with pytest.raises(gatebreak.BreakError):
        gatebreak.break_follower_gate(".subckt other a b\nR1 a b 1k\n.ends\n")
