"""LU.b and wide-metal spacing on drawn GDS"""

import re
import sys
from dataclasses import dataclass

import klayout.db as kdb

# GDS layers of SG13G2
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    layer: str
    width_um: float    # a line wider than this
    run_um: float      # over a parallel run longer than this
    space_um: float    # needs this much space to its neighbour


WIDE_RULES = [
    WideRule("Metal1", 0.3, 1.0, 0.22),
    WideRule("Metal1", 10.0, 10.0, 0.6),
] + [
    rule
    for name in ("Metal2", "Metal3", "Metal4", "Metal5")
    for rule in (WideRule(name, 0.39, 1.0, 0.24), WideRule(name, 10.0, 10.0, 0.6))
] + [
    WideRule("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read_top(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: can't be read as GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def lu_b_violations(layout, top):
    """N+ areas outside a well farther than 20 um from a contacted substrate tie"""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    reach = int(round(LU_B_UM / layout.dbu))
    covered = ties.sized(reach, reach, 2)
    return nplus - covered


def wide_space_violations(layout, top, rule):
    """Pairs of edges closer than rule.space_um over a run longer than rule.run_um, beside a wide line"""
    metal = region(layout, top, METALS[rule.layer])
    if metal.is_empty():
        return []

    dbu = layout.dbu
    half = int(round(rule.width_um / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # Runs and spaces are strict bounds, so step one database unit past them
    space = int(round(rule.space_um / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    pairs = metal.space_check(space, False, kdb.Metrics.Euclidian, None, run, None)

    touch = wide.sized(1)
    found = []
    for pair in pairs.each():
        edges = kdb.Edges([pair.first, pair.second])
        if not edges.interacting(touch).is_empty():
            found.append(pair)
    return found


def boundary(layout, cell):
    """The cell's prBoundary box, in database units"""
    index = layout.find_layer(*PR_BOUNDARY)
    box = cell.bbox(index) if index is not None else kdb.Box()
    if box.empty():
        raise LayoutError(f"{cell.name}: no prBoundary (189/4) to tile the cell at")
    return box


def tile(layout, cell, columns, rows):
    """The cell tiled at its prBoundary as the array tiles it: odd columns mirrored in x, odd rows in y"""
    frame = boundary(layout, cell)
    array = layout.create_cell(f"{cell.name}_array")
    for column in range(columns):
        for row in range(rows):
            mirror_x, mirror_y = column % 2, row % 2
            rotation = {(0, 0): kdb.Trans.R0, (1, 0): kdb.Trans.M90,
                        (0, 1): kdb.Trans.M0, (1, 1): kdb.Trans.R180}[(mirror_x, mirror_y)]

            # Put the mirrored boundary's lower-left corner on the grid
            mirrored = frame.transformed(kdb.Trans(rotation, 0, 0))
            shift = kdb.Vector(column * frame.width() - mirrored.left, row * frame.height() - mirrored.bottom)
            array.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(rotation, shift)))
    return array


def check(path, array=None):
    """Violations of the cell in path, or of its array when array = (columns, rows)"""
    layout, top = read_top(path)
    if array:
        top = tile(layout, top, *array)
    lu_b = lu_b_violations(layout, top)
    wide = {rule: wide_space_violations(layout, top, rule) for rule in WIDE_RULES}
    return top.name, layout.dbu, lu_b, wide


def parse_array(text):
    """COLUMNSxROWS"""
    match = re.fullmatch(r"(\d+)x(\d+)", text.strip().lower())
    if not match:
        raise LayoutError(f"array {text!r} is not COLUMNSxROWS")
    columns, rows = int(match.group(1)), int(match.group(2))
    if columns < 1 or rows < 1:
        raise LayoutError(f"array {text!r} has no cells")
    return columns, rows


def main(argv):
    if not argv:
        print("usage: python3 -m sram16x16.layout_rules CELL.gds[@COLUMNSxROWS] ...", file=sys.stderr)
        return 2

    total_lu_b = 0
    total_wide = 0
    for item in argv:
        path, tiled, array = item.partition("@")
        try:
            name, dbu, lu_b, wide = check(path, parse_array(array) if tiled else None)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2

        # Report each cell's counts, then the worst places
        lu_b_count = lu_b.count()
        wide_count = sum(len(pairs) for pairs in wide.values())
        print(f"{name}_lu_b_violations = {lu_b_count}")
        print(f"{name}_wide_metal_violations = {wide_count}")
        for polygon in list(lu_b.each())[:5]:
            box = polygon.bbox()
            print(f"  LU.b: N+ at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um is over {LU_B_UM} um from a tie")
        for rule, pairs in wide.items():
            for pair in pairs[:5]:
                box = pair.bbox()
                print(f"  {rule.layer}: {pair.distance() * dbu:.3f} um beside a line wider than {rule.width_um} um "
                      f"at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}), needs {rule.space_um} um")
        total_lu_b += lu_b_count
        total_wide += wide_count

    print(f"lu_b_violations = {total_lu_b}")
    print(f"wide_metal_violations = {total_wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
