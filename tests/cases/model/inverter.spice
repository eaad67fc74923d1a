* inverter in the extracted form
.subckt inverter A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.18u pre_layout=0
Cw0 Y VSS 1e-16
.ends inverter
