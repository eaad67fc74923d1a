"""Tests of the LU.b and wide-metal measure"""

import klayout.db as kdb
import pytest

from sram16x16 import layout_rules


def write_gds(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [
        (layout_rules.ACTIV, (x, y, x + 0.6, y + 0.6)),
        (layout_rules.PSD, (x - 0.1, y - 0.1, x + 0.7, y + 0.7)),
        (layout_rules.CONT, (x + 0.22, y + 0.22, x + 0.38, y + 0.38)),
    ]


def nplus(x, y):
    return [(layout_rules.ACTIV, (x, y, x + 1.0, y + 0.5))]


def lu_b_count(tmp_path, shapes):
    name, dbu, lu_b, wide = layout_rules.check(write_gds(tmp_path / "case.gds", shapes))
    return lu_b.count()


def wide_pairs(path, layer):
    name, dbu, lu_b, wide = layout_rules.check(path)
    return [(rule, pair, pair.distance() * dbu) for rule, pairs in wide.items() if rule.layer == layer
            for pair in pairs]


def lines(layer, first_width, gap, second_width, length):
    return [
        (layer, (0, 0, first_width, length)),
        (layer, (first_width + gap, 0, first_width + gap + second_width, length)),
    ]


def line_pairs(tmp_path, layer, first_width, gap, second_width, length):
    """Wide-metal pairs found on two parallel lines of one layer"""
    shapes = lines(layout_rules.METALS[layer], first_width, gap, second_width, length)
    return wide_pairs(write_gds(tmp_path / f"{layer}_{gap}.gds", shapes), layer)


# LU.b

def test_lu_b_near_tie_is_clean(tmp_path):
    print("N+ 15 um from a contacted tie")
    assert lu_b_count(tmp_path, nplus(0, 0) + tie(16, 0)) == 0


def test_lu_b_far_from_tie_is_caught(tmp_path):
    print("N+ 25 um from a contacted tie")
    assert lu_b_count(tmp_path, nplus(0, 0) + tie(26, 0)) == 1


def test_lu_b_tie_without_contact_does_not_count(tmp_path):
    print("tie with no contact")
    shapes = [shape for shape in tie(5, 0) if shape[0] != layout_rules.CONT]
    assert lu_b_count(tmp_path, nplus(0, 0) + shapes) == 1


def test_lu_b_nplus_in_well_needs_no_tie(tmp_path):
    print("N+ inside an n-well, no tie anywhere")
    assert lu_b_count(tmp_path, nplus(0, 0) + [(layout_rules.NWELL, (-1, -1, 2, 2))]) == 0


def test_lu_b_only_far_part_is_reported(tmp_path):
    print("one N+ strip reaching from 5 to 40 um beside a tie at 0")
    shapes = [(layout_rules.ACTIV, (1, 0, 40, 0.5))] + tie(-0.7, 0)
    path = write_gds(tmp_path / "strip.gds", shapes)
    name, dbu, lu_b, wide = layout_rules.check(path)
    far = lu_b.bbox()
    assert lu_b.count() == 1
    assert 19.5 < far.left * dbu < 21.0
    assert far.right * dbu == pytest.approx(40.0)


# Wide metal

@pytest.mark.parametrize("order", ["wide_left", "wide_right"])
def test_metal1_wide_line_too_close_is_caught(tmp_path, order):
    print(f"Metal1 0.5 um line 0.20 um from a 0.2 um line over 3 um ({order})")
    widths = (0.5, 0.2) if order == "wide_left" else (0.2, 0.5)
    found = line_pairs(tmp_path, "Metal1", widths[0], 0.20, widths[1], 3)
    assert len(found) == 1
    assert found[0][2] == pytest.approx(0.20)
    assert found[0][0].space_um == 0.22


def test_metal1_wide_line_at_its_space_is_clean(tmp_path):
    print("Metal1 0.5 um line 0.22 um from its neighbour")
    assert line_pairs(tmp_path, "Metal1", 0.5, 0.22, 0.2, 3) == []


def test_metal1_narrow_lines_are_not_judged(tmp_path):
    print("two Metal1 lines 0.3 um wide, 0.20 um apart")
    assert line_pairs(tmp_path, "Metal1", 0.3, 0.20, 0.3, 3) == []


def test_metal1_short_run_is_not_judged(tmp_path):
    print("Metal1 wide line beside a 0.8 um long neighbour")
    shapes = [
        (layout_rules.METALS["Metal1"], (0, 0, 0.5, 3)),
        (layout_rules.METALS["Metal1"], (0.7, 1, 0.9, 1.8)),
    ]
    path = write_gds(tmp_path / "m1.gds", shapes)
    assert wide_pairs(path, "Metal1") == []


def test_metal2_wide_line_too_close_is_caught(tmp_path):
    print("Metal2 0.5 um line 0.23 um from its neighbour")
    found = line_pairs(tmp_path, "Metal2", 0.5, 0.23, 0.2, 3)
    assert len(found) == 1
    assert found[0][2] == pytest.approx(0.23)


def test_metal2_line_of_metal1_width_is_not_wide(tmp_path):
    print("Metal2 0.35 um line 0.21 um from its neighbour: wide on Metal1, not on Metal2")
    assert line_pairs(tmp_path, "Metal2", 0.35, 0.21, 0.2, 3) == []


def test_metal3_very_wide_line_needs_0u6(tmp_path):
    print("Metal3 12 um line 0.5 um from a 12 um line over 12 um, then 0.62 um")
    found = [item for item in line_pairs(tmp_path, "Metal3", 12, 0.5, 12, 12) if item[0].space_um == 0.6]
    assert len(found) == 1
    assert found[0][2] == pytest.approx(0.5)
    assert line_pairs(tmp_path, "Metal3", 12, 0.62, 12, 12) == []


def test_topmetal2_wide_line_needs_5um(tmp_path):
    print("TopMetal2 6 um lines over 60 um, 4 um and then 5 um apart")
    assert len(line_pairs(tmp_path, "TopMetal2", 6, 4, 6, 60)) == 1
    assert line_pairs(tmp_path, "TopMetal2", 6, 5, 6, 60) == []


# Command line

def test_main_prints_counts(tmp_path, capsys):
    print("two cells, one clean and one with a Metal1 miss")
    clean = write_gds(tmp_path / "clean.gds", nplus(0, 0) + tie(5, 0))
    dirty = write_gds(tmp_path / "dirty.gds", lines(layout_rules.METALS["Metal1"], 0.5, 0.2, 0.2, 3))
    assert layout_rules.main([str(clean), str(dirty)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_violations = 0" in out
    assert "wide_metal_violations = 1" in out


def test_missing_gds_fails(tmp_path, capsys):
    print("missing GDS")
    assert layout_rules.main([str(tmp_path / "none.gds")]) == 2
    assert "error" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    print("garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    assert layout_rules.main([str(path)]) == 2


def test_no_arguments_fail():
    assert layout_rules.main([]) == 2


# Arrays

def rail_cell(path, origin=(0, 0)):
    """A 2 x 1 um cell with a 0.3 um Metal2 rail on its bottom edge and a line 0.2 um above it"""
    metal2 = layout_rules.METALS["Metal2"]
    x, y = origin
    return write_gds(path, [
        (layout_rules.PR_BOUNDARY, (x, y, x + 2, y + 1)),
        (metal2, (x, y, x + 2, y + 0.3)),
        (metal2, (x, y + 0.5, x + 2, y + 0.7)),
    ])


def metal2_box(layout, cell):
    box = cell.dbbox(layout.find_layer(*layout_rules.METALS["Metal2"]))
    return box.left, box.bottom, box.right, box.top


@pytest.mark.parametrize("origin", [(0, 0), (1.5, -0.4)])
def test_array_tiles_at_the_boundary_with_mirrors(tmp_path, origin):
    print(f"4 x 3 array of a 2 x 1 um boundary at {origin}: the unmirrored top row's line ends at 2.7 um")
    layout, top = layout_rules.read_top(rail_cell(tmp_path / "cell.gds", origin))
    array = layout_rules.tile(layout, top, 4, 3)
    assert metal2_box(layout, array) == pytest.approx((0, 0, 8, 2.7))
    assert len(list(array.each_inst())) == 12


def test_array_needs_a_boundary(tmp_path):
    print("a cell with no prBoundary can't be tiled")
    path = write_gds(tmp_path / "cell.gds", [(layout_rules.METALS["Metal2"], (0, 0, 2, 0.3))])
    layout, top = layout_rules.read_top(path)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.tile(layout, top, 2, 2)


def test_rails_that_merge_in_the_array_are_judged(tmp_path):
    print("0.3 um rails merge into 0.6 um lines across mirrored rows, 0.2 um from their neighbours")
    path = rail_cell(tmp_path / "cell.gds")
    name, dbu, lu_b, wide = layout_rules.check(path)
    assert sum(len(pairs) for pairs in wide.values()) == 0
    name, dbu, lu_b, wide = layout_rules.check(path, (2, 4))
    found = [pair for rule, pairs in wide.items() if rule.layer == "Metal2" for pair in pairs]
    assert found
    assert all(pair.distance() * dbu == pytest.approx(0.2) for pair in found)


def test_array_argument(tmp_path, capsys):
    print("array given as COLUMNSxROWS")
    path = rail_cell(tmp_path / "cell.gds")
    assert layout_rules.main([f"{path}@2x4"]) == 0
    assert "case_array_wide_metal_violations" in capsys.readouterr().out


@pytest.mark.parametrize("array", ["2x", "0x4", "2x4:2:1", "2by4", "x4", "2x-4", ""])
def test_garbled_array_argument_fails(tmp_path, capsys, array):
    print(f"array argument {array!r}")
    path = rail_cell(tmp_path / "cell.gds")
    assert layout_rules.main([f"{path}@{array}"]) == 2
    assert "error" in capsys.readouterr().err


def test_array_of_a_cell_without_boundary_fails(tmp_path, capsys):
    print("array of a cell with no prBoundary")
    path = write_gds(tmp_path / "cell.gds", nplus(0, 0) + tie(5, 0))
    assert layout_rules.main([f"{path}@2x2"]) == 2
    assert "prBoundary" in capsys.readouterr().err
