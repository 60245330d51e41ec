"""Supply split tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ripplepaths  # noqa: E402

CASES = ROOT / "tests" / "cases" / "supply"
DRAWN = {"stage1": {"x0": "dvccta1.xmpb", "x1": "dvccta1.xcfp", "x2": "dvccta1.xmxb", "x3": "stage1.dummies"}}


def lines_of(text, subcircuit):
    """Element lines of one subcircuit, lower case."""
    inside, found = False, []
    for line in text.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            found.append(line)
    return found


def test_each_stage_gets_its_own_dvccta():
    print("splitting the schematic case")
    text, groups = ripplepaths.split_supply((CASES / "schematic.spice").read_text())
    assert "xcore bp vdd vss dvccta_stage1" in lines_of(text, "stage1")
    assert "xcore bp vdd vss dvccta_stage2" in lines_of(text, "stage2")
    expected = ["bias"]
    for core in ("dvccta1", "dvccta2"):
        expected += [f"{core}.vbp_reference", f"{core}.vbq_reference", f"{core}.xmxb", f"{core}.xmzs"]
    assert groups == sorted(expected)


def test_devices_and_arrays_take_their_group_nets():
    text, _ = ripplepaths.split_supply((CASES / "schematic.spice").read_text())
    body = lines_of(text, "dvccta_stage2")
    assert any(line.startswith("xmpb vb vb vdd_dvccta2_vbp_reference vdd_dvccta2_vbp_reference") for line in body)
    assert sum(line.startswith("xcfp_") and "vdd_dvccta2_vbp_reference" in line for line in body) == 2
    assert any(line.startswith("xmn z vsn vss vss") for line in body)
    assert "xrzs vdd_dvccta2_xmzs zs vss sky130_fd_pr__res_high_po_1p41 l=3" in body
    assert any(line.startswith("xp out out vdd_bias vdd_bias") for line in lines_of(text, "bias"))
    assert "r1 out vss 10k" in lines_of(text, "bias")


def test_gate_follows_its_own_group_against_the_reference():
    text, _ = ripplepaths.split_supply((CASES / "schematic.spice").read_text())
    body = lines_of(text, "dvccta_stage1")
    assert any(line.startswith("xmxb z vbp_xmxb vdd_dvccta1_xmxb vdd_dvccta1_xmxb") for line in body)
    assert "egate_xmxb vbp_xmxb vbp vdd_dvccta1_xmxb vdd_dvccta1_vbp_reference 1" in body
    assert not any(line.startswith("egate_xmpb") for line in body)


def test_drawn_cell_splits_by_schematic_name_and_wire():
    print("splitting the drawn case")
    text = (CASES / "schematic.spice").read_text().split(".subckt stage1")[0]
    text += (CASES / "extracted.spice").read_text()
    text += ".subckt stage2 bp vdd vss\nXcore bp vdd vss dvccta\n.ends\n"
    netlist, groups = ripplepaths.split_supply(text, DRAWN)
    body = lines_of(netlist, "stage1")
    assert any(line.startswith("x2 bp xcore_vbp_x2 vdd_dvccta1_xmxb vdd_dvccta1_xmxb sky130_fd_pr__pfet") for line in body)
    assert "egate_x2 xcore_vbp_x2 xcore_vbp vdd_dvccta1_xmxb vdd_dvccta1_vbp_reference 1" in body
    assert "cw1 bp vdd_stage1_wire_bp 2e-14" in body
    assert "cw2 vdd_dvccta1_vbp_reference xcore_vbp 1e-12" in body
    assert "cw3 bp vss 1e-13" in body
    assert "stage1.dummies" in groups
    assert "dvccta1.xmpb" not in groups


def test_sources_sum_to_the_supply():
    sources = ripplepaths.sources(["dvccta1.xmxb", "bias"]).lower().splitlines()
    assert ".global vdd_dvccta1_xmxb" in sources
    assert "vsplit_dvccta1_xmxb vdd_dvccta1_xmxb vdd dc 0 ac 0" in sources
    assert ripplepaths.source_name("dvccta1.xmxb") == "vsplit_dvccta1_xmxb"


def test_unnamed_drawn_device_and_open_subcircuit_raise():
    text = (CASES / "extracted.spice").read_text()
    with pytest.raises(ripplepaths.SplitError):
        ripplepaths.split_supply(text, {"stage1": {"x0": "dvccta1.xmpb"}})
    with pytest.raises(ripplepaths.SplitError):
        ripplepaths.split_supply(".subckt open a vdd\nR1 a vdd 1k\n")
