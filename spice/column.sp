* Column periphery
.subckt column BL BLB D Q PRE_N EQ_N WDE SAE DCK RST_N T3 T2 T1 T0 VPRE_T VPRE_C VDD VSS
xprecharge BL BLB PRE_N EQ_N VPRE_T VPRE_C VDD precharge
xwdrv BL BLB D DCK WDE VDD VSS wdrv
xsa BL BLB SAE OUT OUTB TA TB VDD VSS sa
xtrim TA TB SAE T3 T2 T1 T0 VDD VSS trim
xdoutlat OUT OUTB SAE RST_N Q VDD VSS doutlat
.ends column
