* Measured loads of one column or row
* From benches/gate_loads.sp at ss, 0.9 V (lo) and ff, 1.32 V (hi), with bitcell, sa and trim as
* extracted (signoff sim signoff/sram16x16.toml gate_loads --corner ss,ff), interpolated on the supply.
* A word line's load of one cell includes that cell's stretch of the word line; c_bl is one unselected
* cell on a bitline, with its stretch of the bitline.
.param c_sae_lo = 22.08f c_sae_hi = 24.37f
.param c_pre_lo = 0.74f c_pre_hi = 0.89f
.param c_eq_lo = 0.18f c_eq_hi = 0.21f
.param c_wde_lo = 1.90f c_wde_hi = 2.10f
.param c_dck_lo = 0.93f c_dck_hi = 1.06f
.param c_wl_lo = 1.64f c_wl_hi = 1.66f
.param c_wlb_lo = 1.65f c_wlb_hi = 1.73f
.param c_wlen_lo = 1.05f c_wlen_hi = 0.94f
.param c_bl_lo = 0.81f c_bl_hi = 0.77f
* Loads at the run's supply: one column on the column nets, one row on WLEN, one cell on the others
.param supply_pos = {(vdd - 0.9) / 0.42}
.param c_sae_column = {c_sae_lo + (c_sae_hi - c_sae_lo) * supply_pos}
.param c_pre_column = {c_pre_lo + (c_pre_hi - c_pre_lo) * supply_pos}
.param c_eq_column = {c_eq_lo + (c_eq_hi - c_eq_lo) * supply_pos}
.param c_wde_column = {c_wde_lo + (c_wde_hi - c_wde_lo) * supply_pos}
.param c_dck_column = {c_dck_lo + (c_dck_hi - c_dck_lo) * supply_pos}
.param c_wl_cell = {c_wl_lo + (c_wl_hi - c_wl_lo) * supply_pos}
.param c_wlb_cell = {c_wlb_lo + (c_wlb_hi - c_wlb_lo) * supply_pos}
.param c_wlen_row = {c_wlen_lo + (c_wlen_hi - c_wlen_lo) * supply_pos}
.param c_bl_cell = {c_bl_lo + (c_bl_hi - c_bl_lo) * supply_pos}

* Other columns on the column nets, with the column wire
.subckt column_loads PRE_N EQ_N WDE SAE DCK columns=15
cpre PRE_N 0 {columns * c_pre_column + c_column_net}
ceq EQ_N 0 {columns * c_eq_column + c_column_net}
cwde WDE 0 {columns * c_wde_column + c_column_net}
csae SAE 0 {columns * c_sae_column + c_column_net}
cdck DCK 0 {columns * c_dck_column + c_column_net}
.ends

* Q load: sg13g2_inv_1 as its devices, and 10 fF
.subckt q_load Q VDD
xloadp qload Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xloadn qload Q 0 0 sg13_lv_nmos w=0.74u l=0.13u
cq Q 0 10f
.ends
