# Column deck includes

import pytest

from sram16x16.column import CELLS, netlist_lines
from sram16x16.spicesession import SimulationError


def write_cells(folder, names):
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name} A B\n.ends\n")


def test_missing_cells_come_from_the_build(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    write_cells(build, CELLS)
    listed = tmp_path / "cells.spice"
    listed.write_text(".subckt sa BL BLB SAE OUT OUTB TA TB VDD VSS\n.ends\n.subckt TRIM TA TB\n.ends\n")
    text = netlist_lines(f".include {listed}", build=str(build))
    print(text)
    includes = text.splitlines()
    assert includes[0] == f".include {listed}"
    assert f".include {build}/sa.spice" not in includes
    assert f".include {build}/trim.spice" not in includes
    for name in ("precharge", "wdrv", "doutlat", "timing"):
        assert f".include {build}/{name}.spice" in includes


def test_missing_listed_netlist(tmp_path):
    with pytest.raises(SimulationError, match="missing netlist"):
        netlist_lines(f".include {tmp_path}/none.spice", build=str(tmp_path))


def test_missing_build_cell(tmp_path):
    write_cells(tmp_path, [name for name in CELLS if name != "timing"])
    with pytest.raises(SimulationError, match="timing.spice: run make leaves"):
        netlist_lines("", build=str(tmp_path))
