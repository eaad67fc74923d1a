"""Drawn cells as the signoff configuration lists them"""

import os

from sram16x16.spicesession import DRAWN, drawn_cells, leaf_netlist

CONFIG = """\
include = "signoff/sram16x16.limits.toml"

[[cell]]
name = "bitcell"
layout = "build/layout/bitcell.gds"

[[cell]]
name = "precharge"

[[cell]]
name = "sa"
layout = "build/layout/sa.gds"
"""


def test_cells_with_a_layout_are_drawn(tmp_path):
    print("bitcell and sa have a layout, precharge has none")
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    assert drawn_cells(str(path)) == ("bitcell", "sa")


def test_leaf_netlist_follows_the_configuration():
    print(f"drawn cells: {' '.join(DRAWN)}")
    assert DRAWN
    for cell in DRAWN:
        assert leaf_netlist("build", cell) == os.path.join("build", "extracted", f"{cell}.spice")
    assert leaf_netlist("build", "undrawn") == os.path.join("build", "xschem", "undrawn.spice")
