power split: one column and its 16 cells, driven by ctrl, timing and the row decoder
.include $ROOT/spice/wireload.sp
.include $ROOT/spice/rowdec.sp
.include $ROOT/build/spice/ctrl.sp

.include $ROOT/spice/gate_loads.sp

vload LOADS 0 {vdd}

* pins as in the supply-current bench: 20 MHz, read and write alternating, checkerboard words
.include $ROOT/benches/power_split/pins.sp

* ctrl, timing and the row decoder, each on a supply of its own
vctrl VCTRL 0 {vdd}
vtiming VTIMING 0 {vdd}
vrowdec VROWDEC 0 {vdd}
xctrl CLK RST_N CE WE TSPLIT A3 A2 A1 A0 RA3 RA2 RA1 RA0 RD WR TS VCTRL 0 ctrl
xtiming CLK RD WR TS PRE_N EQ_N WLEN WDE SAE DCK VTIMING 0 timing
xrowdec RA3 RA2 RA1 RA0 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VROWDEC 0 rowdec

* word lines: wire and the gates of the 15 other cells of each row
cwl0 WL0 0 {c_wordline + 15 * c_wl_cell}
cwlb0 WLB0 0 {c_wordline + 15 * c_wlb_cell}
cwl1 WL1 0 {c_wordline + 15 * c_wl_cell}
cwlb1 WLB1 0 {c_wordline + 15 * c_wlb_cell}
cwl2 WL2 0 {c_wordline + 15 * c_wl_cell}
cwlb2 WLB2 0 {c_wordline + 15 * c_wlb_cell}
cwl3 WL3 0 {c_wordline + 15 * c_wl_cell}
cwlb3 WLB3 0 {c_wordline + 15 * c_wlb_cell}
cwl4 WL4 0 {c_wordline + 15 * c_wl_cell}
cwlb4 WLB4 0 {c_wordline + 15 * c_wlb_cell}
cwl5 WL5 0 {c_wordline + 15 * c_wl_cell}
cwlb5 WLB5 0 {c_wordline + 15 * c_wlb_cell}
cwl6 WL6 0 {c_wordline + 15 * c_wl_cell}
cwlb6 WLB6 0 {c_wordline + 15 * c_wlb_cell}
cwl7 WL7 0 {c_wordline + 15 * c_wl_cell}
cwlb7 WLB7 0 {c_wordline + 15 * c_wlb_cell}
cwl8 WL8 0 {c_wordline + 15 * c_wl_cell}
cwlb8 WLB8 0 {c_wordline + 15 * c_wlb_cell}
cwl9 WL9 0 {c_wordline + 15 * c_wl_cell}
cwlb9 WLB9 0 {c_wordline + 15 * c_wlb_cell}
cwl10 WL10 0 {c_wordline + 15 * c_wl_cell}
cwlb10 WLB10 0 {c_wordline + 15 * c_wlb_cell}
cwl11 WL11 0 {c_wordline + 15 * c_wl_cell}
cwlb11 WLB11 0 {c_wordline + 15 * c_wlb_cell}
cwl12 WL12 0 {c_wordline + 15 * c_wl_cell}
cwlb12 WLB12 0 {c_wordline + 15 * c_wlb_cell}
cwl13 WL13 0 {c_wordline + 15 * c_wl_cell}
cwlb13 WLB13 0 {c_wordline + 15 * c_wlb_cell}
cwl14 WL14 0 {c_wordline + 15 * c_wl_cell}
cwlb14 WLB14 0 {c_wordline + 15 * c_wlb_cell}
cwl15 WL15 0 {c_wordline + 15 * c_wl_cell}
cwlb15 WLB15 0 {c_wordline + 15 * c_wlb_cell}

* the 15 other columns on the column nets, with the nets' wire
cpre PRE_N 0 {15 * c_pre_column + c_column_net}
ceq EQ_N 0 {15 * c_eq_column + c_column_net}
cwde WDE 0 {15 * c_wde_column + c_column_net}
csae SAE 0 {15 * c_sae_column + c_column_net}
cdck DCK 0 {15 * c_dck_column + c_column_net}

* column 0, each block on a supply of its own, trim at code 8
vrails VRAIL 0 {vdd}
vwdrv VWDRV 0 {vdd}
vsa VSA 0 {vdd}
vtrim VTRIM 0 {vdd}
vdoutlat VDOUTLAT 0 {vdd}
varray VARRAY 0 {vdd}
xpre BL BLB PRE_N EQ_N VRAIL VRAIL VRAIL precharge
xwdrv BL BLB D0 DCK WDE VWDRV 0 wdrv
xsa BL BLB SAE OUT OUTB TA TB VSA 0 sa
xtrim TA TB SAE T3 0 0 0 VTRIM 0 trim
xdoutlat OUT OUTB SAE RST_N Q VDOUTLAT 0 doutlat
rt3 T3 LOADS 1k
xqload qload Q LOADS 0 sg13g2_inv_1
cq Q 0 10f
cbl BL 0 {c_bitline}
cblb BLB 0 {c_bitline}
xcell0 BL BLB WL0 WLB0 VARRAY 0 bitcell
xcell1 BL BLB WL1 WLB1 VARRAY 0 bitcell
xcell2 BL BLB WL2 WLB2 VARRAY 0 bitcell
xcell3 BL BLB WL3 WLB3 VARRAY 0 bitcell
xcell4 BL BLB WL4 WLB4 VARRAY 0 bitcell
xcell5 BL BLB WL5 WLB5 VARRAY 0 bitcell
xcell6 BL BLB WL6 WLB6 VARRAY 0 bitcell
xcell7 BL BLB WL7 WLB7 VARRAY 0 bitcell
xcell8 BL BLB WL8 WLB8 VARRAY 0 bitcell
xcell9 BL BLB WL9 WLB9 VARRAY 0 bitcell
xcell10 BL BLB WL10 WLB10 VARRAY 0 bitcell
xcell11 BL BLB WL11 WLB11 VARRAY 0 bitcell
xcell12 BL BLB WL12 WLB12 VARRAY 0 bitcell
xcell13 BL BLB WL13 WLB13 VARRAY 0 bitcell
xcell14 BL BLB WL14 WLB14 VARRAY 0 bitcell
xcell15 BL BLB WL15 WLB15 VARRAY 0 bitcell

* cells set to the checkerboard, bit 0
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}

.option reltol=1e-3
.save i(vrails) i(vwdrv) i(vsa) i(vtrim) i(vdoutlat) i(varray) v(Q) v(CLK)
.tran 0.1n 755n
.control
run
meas tran i_rails avg i(vrails) from=155n to=755n
let i_rails_ua = -1e6 * i_rails
echo "i_rails_ua = $&i_rails_ua"
meas tran i_wdrv avg i(vwdrv) from=155n to=755n
let i_wdrv_ua = -1e6 * i_wdrv
echo "i_wdrv_ua = $&i_wdrv_ua"
meas tran i_sa avg i(vsa) from=155n to=755n
let i_sa_ua = -1e6 * i_sa
echo "i_sa_ua = $&i_sa_ua"
meas tran i_trim avg i(vtrim) from=155n to=755n
let i_trim_ua = -1e6 * i_trim
echo "i_trim_ua = $&i_trim_ua"
meas tran i_doutlat avg i(vdoutlat) from=155n to=755n
let i_doutlat_ua = -1e6 * i_doutlat
echo "i_doutlat_ua = $&i_doutlat_ua"
meas tran i_array avg i(varray) from=155n to=755n
let i_array_ua = -1e6 * i_array
echo "i_array_ua = $&i_array_ua"
.endc
.end
