* Estimated wire loads of the schematic
* Wires at 0.2 fF/um. The bit cell's extraction holds the bitlines and word lines across the array,
* so only the wire outside the array stays here.
.param wire_c_per_um = 0.2f
* bit cell pitch as drawn in layout/bitcell.tcl, which tests/test_cell_pitch.py compares
.param cell_pitch_x = 3.01
.param cell_pitch_y = 2.77
* bitline: 10 um from the array down to the column periphery
.param c_bitline = {wire_c_per_um*10}
* word line pair: 2 um from the row driver to the first cell
.param c_wordline = {wire_c_per_um*2}
* column control nets across 16 columns plus 20 um from the timing block
.param c_column_net = {wire_c_per_um*(16*cell_pitch_x + 20)}
* row-decoder nets along 16 rows
.param c_row_net = {wire_c_per_um*16*cell_pitch_y}
