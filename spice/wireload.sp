* Estimated wire loads of the schematic
* Wires at 0.2 fF/um over lengths from an assumed cell pitch of 3.6 um (x) by 2.4 um (y).
* A block drawn and extracted drops these for its own parasitics.
.param wire_c_per_um = 0.2f
.param cell_pitch_x = 3.6
.param cell_pitch_y = 2.4
* bitline: 16 rows plus 10 um down to the column periphery
.param c_bitline = {wire_c_per_um*(16*cell_pitch_y + 10)}
* word line pair: 16 columns each
.param c_wordline = {wire_c_per_um*16*cell_pitch_x}
* column control nets across 16 columns plus 20 um from the timing block
.param c_column_net = {wire_c_per_um*(16*cell_pitch_x + 20)}
* row-decoder nets along 16 rows
.param c_row_net = {wire_c_per_um*16*cell_pitch_y}
