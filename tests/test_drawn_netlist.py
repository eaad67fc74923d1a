"""Tests of the flat whole-macro netlist"""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("drawn_netlist", os.path.join(ROOT, "scripts", "drawn_netlist.py"))
drawn_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drawn_netlist)

TOP = """\
.param c_wire = 1f
.subckt top A Y VDD VSS
xinv A MID VDD VSS leaf
xbuf MID Y VDD VSS leaf
cw MID VSS {c_wire}
.ends
"""

LEAF = """\
* leaf, extracted
.subckt leaf IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=1p as=2p pd=3u ps=4u w=0.5u l=0.13u
X1 VSS IN OUT VSS sg13_lv_nmos ad=2p as=1p pd=4u ps=3u w=0.5u l=0.13u
X2 OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u
+ m=2
X3 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.4u
C0 OUT inner 0.2f
.ends
"""


def build(tmp_path, top=TOP, leaf=LEAF, kit=""):
    paths = []
    for name, text in (("top.sp", top), ("leaf.sp", leaf), ("kit.sp", kit)):
        path = tmp_path / name
        path.write_text(text)
        paths.append(str(path))
    out = tmp_path / "flat.sp"
    code = drawn_netlist.main([str(out), paths[0], paths[1], "--kit-cells", paths[2], "--top", "top"])
    return code, out.read_text() if out.exists() else ""


def built_devices(tmp_path, model, prefix, **netlists):
    """The flat netlist's lines that place model under the instance prefix"""
    code, text = build(tmp_path, **netlists)
    assert code == 0
    return [line for line in text.splitlines() if model in line and line.lower().startswith(prefix)]


def test_nets_take_the_flat_names(tmp_path):
    print("inner nets of instances are named instance_net")
    code, text = build(tmp_path)
    assert code == 0
    lowered = text.lower()
    assert "cxinv_c0 mid xinv_inner 0.2f" in lowered
    assert "cxbuf_c0 y xbuf_inner 0.2f" in lowered
    assert "cw mid vss {c_wire}" in lowered


def test_global_parameters_stay_outside(tmp_path):
    code, text = build(tmp_path)
    assert text.index(".param c_wire = 1f") < text.index(".subckt top")


def test_shorted_dummy_is_left_out(tmp_path):
    print("a device with all four terminals on VSS is dropped")
    code, text = build(tmp_path)
    assert "x3" not in text.lower()


def test_copies_merge_with_drain_and_source_swapped(tmp_path):
    print("X0 and X1 are one device written both ways: one line with m=2")
    nmos = built_devices(tmp_path, "sg13_lv_nmos", "xxinv")
    assert len(nmos) == 1
    assert nmos[0].endswith("m=2")


def test_multiplier_adds_up(tmp_path):
    print("a device with m=2 stays m=2, with its continuation line joined")
    pmos = built_devices(tmp_path, "sg13_lv_pmos", "xxbuf")
    assert len(pmos) == 1
    assert pmos[0].endswith("m=2")


def test_unequal_sizes_do_not_merge(tmp_path):
    leaf = LEAF.replace("X1 VSS IN OUT VSS sg13_lv_nmos ad=2p as=1p pd=4u ps=3u w=0.5u",
                        "X1 VSS IN OUT VSS sg13_lv_nmos ad=2p as=1p pd=4u ps=3u w=0.6u")
    assert len(built_devices(tmp_path, "sg13_lv_nmos", "xxinv", leaf=leaf)) == 2


def test_kit_standard_cell_is_flattened(tmp_path):
    top = TOP.replace("xbuf MID Y VDD VSS leaf", "xbuf Y MID VDD VSS sg13g2_inv_1")
    kit = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    found = built_devices(tmp_path, "sg13_lv_nmos", "xxbuf_xn0", top=top, kit=kit)
    lines = [line.lower().split() for line in found]
    assert len(lines) == 1
    assert sorted([lines[0][1], lines[0][3]]) == ["vss", "y"]
    assert lines[0][2] == "mid" and lines[0][5] == "sg13_lv_nmos"


def test_unknown_subcircuit_fails(tmp_path):
    top = TOP.replace("xbuf MID Y VDD VSS leaf", "xbuf MID Y VDD VSS nosuchcell")
    code, text = build(tmp_path, top=top)
    assert code == 2


def test_port_count_mismatch_fails(tmp_path):
    top = TOP.replace("xbuf MID Y VDD VSS leaf", "xbuf MID Y VDD leaf")
    code, text = build(tmp_path, top=top)
    assert code == 2


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "flat.sp"
    assert drawn_netlist.main([str(out), str(tmp_path / "none.sp"), "--kit-cells", str(tmp_path / "none.sp")]) == 2


@pytest.mark.parametrize("text", [".subckt leaf A B\nR1 A B 1k\n", ".ends\n"])
def test_garbled_netlist_fails(tmp_path, text):
    code, _ = build(tmp_path, leaf=text)
    assert code == 2
