power split: ctrl, timing with 16 column peripheries, row decoder
.include $ROOT/spice/wireload.sp
.include $ROOT/spice/rowdec.sp
.include $ROOT/build/spice/ctrl.sp

.include $ROOT/spice/gate_loads.sp

vdd SUPPLY 0 {vdd}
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

* word lines: wire and the gates of 16 cells each
cwl0 WL0 0 {c_wordline + 16 * c_wl_cell}
cwlb0 WLB0 0 {c_wordline + 16 * c_wlb_cell}
cwl1 WL1 0 {c_wordline + 16 * c_wl_cell}
cwlb1 WLB1 0 {c_wordline + 16 * c_wlb_cell}
cwl2 WL2 0 {c_wordline + 16 * c_wl_cell}
cwlb2 WLB2 0 {c_wordline + 16 * c_wlb_cell}
cwl3 WL3 0 {c_wordline + 16 * c_wl_cell}
cwlb3 WLB3 0 {c_wordline + 16 * c_wlb_cell}
cwl4 WL4 0 {c_wordline + 16 * c_wl_cell}
cwlb4 WLB4 0 {c_wordline + 16 * c_wlb_cell}
cwl5 WL5 0 {c_wordline + 16 * c_wl_cell}
cwlb5 WLB5 0 {c_wordline + 16 * c_wlb_cell}
cwl6 WL6 0 {c_wordline + 16 * c_wl_cell}
cwlb6 WLB6 0 {c_wordline + 16 * c_wlb_cell}
cwl7 WL7 0 {c_wordline + 16 * c_wl_cell}
cwlb7 WLB7 0 {c_wordline + 16 * c_wlb_cell}
cwl8 WL8 0 {c_wordline + 16 * c_wl_cell}
cwlb8 WLB8 0 {c_wordline + 16 * c_wlb_cell}
cwl9 WL9 0 {c_wordline + 16 * c_wl_cell}
cwlb9 WLB9 0 {c_wordline + 16 * c_wlb_cell}
cwl10 WL10 0 {c_wordline + 16 * c_wl_cell}
cwlb10 WLB10 0 {c_wordline + 16 * c_wlb_cell}
cwl11 WL11 0 {c_wordline + 16 * c_wl_cell}
cwlb11 WLB11 0 {c_wordline + 16 * c_wlb_cell}
cwl12 WL12 0 {c_wordline + 16 * c_wl_cell}
cwlb12 WLB12 0 {c_wordline + 16 * c_wlb_cell}
cwl13 WL13 0 {c_wordline + 16 * c_wl_cell}
cwlb13 WLB13 0 {c_wordline + 16 * c_wlb_cell}
cwl14 WL14 0 {c_wordline + 16 * c_wl_cell}
cwlb14 WLB14 0 {c_wordline + 16 * c_wlb_cell}
cwl15 WL15 0 {c_wordline + 16 * c_wl_cell}
cwlb15 WLB15 0 {c_wordline + 16 * c_wlb_cell}

* 16 column peripheries as the timing block's loads, on the bench's supply; bitlines carry their wire
* and the data pins take D0's and D1's patterns
xpre0 BL0 BLB0 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv0 BL0 BLB0 D0 DCK WDE SUPPLY 0 wdrv
xsa0 BL0 BLB0 SAE OUT0 OUTB0 TA0 TB0 SUPPLY 0 sa
xtrim0 TA0 TB0 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat0 OUT0 OUTB0 SAE RST_N Q0 SUPPLY 0 doutlat
cbl0 BL0 0 {c_bitline}
cblb0 BLB0 0 {c_bitline}
xpre1 BL1 BLB1 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv1 BL1 BLB1 D1 DCK WDE SUPPLY 0 wdrv
xsa1 BL1 BLB1 SAE OUT1 OUTB1 TA1 TB1 SUPPLY 0 sa
xtrim1 TA1 TB1 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat1 OUT1 OUTB1 SAE RST_N Q1 SUPPLY 0 doutlat
cbl1 BL1 0 {c_bitline}
cblb1 BLB1 0 {c_bitline}
xpre2 BL2 BLB2 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv2 BL2 BLB2 D0 DCK WDE SUPPLY 0 wdrv
xsa2 BL2 BLB2 SAE OUT2 OUTB2 TA2 TB2 SUPPLY 0 sa
xtrim2 TA2 TB2 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat2 OUT2 OUTB2 SAE RST_N Q2 SUPPLY 0 doutlat
cbl2 BL2 0 {c_bitline}
cblb2 BLB2 0 {c_bitline}
xpre3 BL3 BLB3 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv3 BL3 BLB3 D1 DCK WDE SUPPLY 0 wdrv
xsa3 BL3 BLB3 SAE OUT3 OUTB3 TA3 TB3 SUPPLY 0 sa
xtrim3 TA3 TB3 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat3 OUT3 OUTB3 SAE RST_N Q3 SUPPLY 0 doutlat
cbl3 BL3 0 {c_bitline}
cblb3 BLB3 0 {c_bitline}
xpre4 BL4 BLB4 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv4 BL4 BLB4 D0 DCK WDE SUPPLY 0 wdrv
xsa4 BL4 BLB4 SAE OUT4 OUTB4 TA4 TB4 SUPPLY 0 sa
xtrim4 TA4 TB4 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat4 OUT4 OUTB4 SAE RST_N Q4 SUPPLY 0 doutlat
cbl4 BL4 0 {c_bitline}
cblb4 BLB4 0 {c_bitline}
xpre5 BL5 BLB5 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv5 BL5 BLB5 D1 DCK WDE SUPPLY 0 wdrv
xsa5 BL5 BLB5 SAE OUT5 OUTB5 TA5 TB5 SUPPLY 0 sa
xtrim5 TA5 TB5 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat5 OUT5 OUTB5 SAE RST_N Q5 SUPPLY 0 doutlat
cbl5 BL5 0 {c_bitline}
cblb5 BLB5 0 {c_bitline}
xpre6 BL6 BLB6 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv6 BL6 BLB6 D0 DCK WDE SUPPLY 0 wdrv
xsa6 BL6 BLB6 SAE OUT6 OUTB6 TA6 TB6 SUPPLY 0 sa
xtrim6 TA6 TB6 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat6 OUT6 OUTB6 SAE RST_N Q6 SUPPLY 0 doutlat
cbl6 BL6 0 {c_bitline}
cblb6 BLB6 0 {c_bitline}
xpre7 BL7 BLB7 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv7 BL7 BLB7 D1 DCK WDE SUPPLY 0 wdrv
xsa7 BL7 BLB7 SAE OUT7 OUTB7 TA7 TB7 SUPPLY 0 sa
xtrim7 TA7 TB7 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat7 OUT7 OUTB7 SAE RST_N Q7 SUPPLY 0 doutlat
cbl7 BL7 0 {c_bitline}
cblb7 BLB7 0 {c_bitline}
xpre8 BL8 BLB8 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv8 BL8 BLB8 D0 DCK WDE SUPPLY 0 wdrv
xsa8 BL8 BLB8 SAE OUT8 OUTB8 TA8 TB8 SUPPLY 0 sa
xtrim8 TA8 TB8 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat8 OUT8 OUTB8 SAE RST_N Q8 SUPPLY 0 doutlat
cbl8 BL8 0 {c_bitline}
cblb8 BLB8 0 {c_bitline}
xpre9 BL9 BLB9 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv9 BL9 BLB9 D1 DCK WDE SUPPLY 0 wdrv
xsa9 BL9 BLB9 SAE OUT9 OUTB9 TA9 TB9 SUPPLY 0 sa
xtrim9 TA9 TB9 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat9 OUT9 OUTB9 SAE RST_N Q9 SUPPLY 0 doutlat
cbl9 BL9 0 {c_bitline}
cblb9 BLB9 0 {c_bitline}
xpre10 BL10 BLB10 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv10 BL10 BLB10 D0 DCK WDE SUPPLY 0 wdrv
xsa10 BL10 BLB10 SAE OUT10 OUTB10 TA10 TB10 SUPPLY 0 sa
xtrim10 TA10 TB10 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat10 OUT10 OUTB10 SAE RST_N Q10 SUPPLY 0 doutlat
cbl10 BL10 0 {c_bitline}
cblb10 BLB10 0 {c_bitline}
xpre11 BL11 BLB11 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv11 BL11 BLB11 D1 DCK WDE SUPPLY 0 wdrv
xsa11 BL11 BLB11 SAE OUT11 OUTB11 TA11 TB11 SUPPLY 0 sa
xtrim11 TA11 TB11 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat11 OUT11 OUTB11 SAE RST_N Q11 SUPPLY 0 doutlat
cbl11 BL11 0 {c_bitline}
cblb11 BLB11 0 {c_bitline}
xpre12 BL12 BLB12 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv12 BL12 BLB12 D0 DCK WDE SUPPLY 0 wdrv
xsa12 BL12 BLB12 SAE OUT12 OUTB12 TA12 TB12 SUPPLY 0 sa
xtrim12 TA12 TB12 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat12 OUT12 OUTB12 SAE RST_N Q12 SUPPLY 0 doutlat
cbl12 BL12 0 {c_bitline}
cblb12 BLB12 0 {c_bitline}
xpre13 BL13 BLB13 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv13 BL13 BLB13 D1 DCK WDE SUPPLY 0 wdrv
xsa13 BL13 BLB13 SAE OUT13 OUTB13 TA13 TB13 SUPPLY 0 sa
xtrim13 TA13 TB13 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat13 OUT13 OUTB13 SAE RST_N Q13 SUPPLY 0 doutlat
cbl13 BL13 0 {c_bitline}
cblb13 BLB13 0 {c_bitline}
xpre14 BL14 BLB14 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv14 BL14 BLB14 D0 DCK WDE SUPPLY 0 wdrv
xsa14 BL14 BLB14 SAE OUT14 OUTB14 TA14 TB14 SUPPLY 0 sa
xtrim14 TA14 TB14 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat14 OUT14 OUTB14 SAE RST_N Q14 SUPPLY 0 doutlat
cbl14 BL14 0 {c_bitline}
cblb14 BLB14 0 {c_bitline}
xpre15 BL15 BLB15 PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge
xwdrv15 BL15 BLB15 D1 DCK WDE SUPPLY 0 wdrv
xsa15 BL15 BLB15 SAE OUT15 OUTB15 TA15 TB15 SUPPLY 0 sa
xtrim15 TA15 TB15 SAE T3 0 0 0 SUPPLY 0 trim
xdoutlat15 OUT15 OUTB15 SAE RST_N Q15 SUPPLY 0 doutlat
cbl15 BL15 0 {c_bitline}
cblb15 BLB15 0 {c_bitline}
rt3 T3 LOADS 1k

* column-net wires, as in the macro
cwpre_n PRE_N 0 {c_column_net}
cweq_n EQ_N 0 {c_column_net}
cwwde WDE 0 {c_column_net}
cwsae SAE 0 {c_column_net}
cwdck DCK 0 {c_column_net}

.option reltol=1e-3
.save i(vctrl) i(vtiming) i(vrowdec)
.tran 0.1n 755n
.control
run
meas tran i_ctrl avg i(vctrl) from=155n to=755n
let i_ctrl_ua = -1e6 * i_ctrl
echo "i_ctrl_ua = $&i_ctrl_ua"
meas tran i_timing avg i(vtiming) from=155n to=755n
let i_timing_ua = -1e6 * i_timing
echo "i_timing_ua = $&i_timing_ua"
meas tran i_rowdec avg i(vrowdec) from=155n to=755n
let i_rowdec_ua = -1e6 * i_rowdec
echo "i_rowdec_ua = $&i_rowdec_ua"
.endc
.end
