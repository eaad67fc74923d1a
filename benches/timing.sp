timing bench of sram16x16: phase generator, one row and one column
.include $ROOT/spice/wireload.sp
.include $ROOT/spice/column.sp
.include $ROOT/build/spice/ctrl.sp

.include $ROOT/spice/gate_loads.sp

vdd SUPPLY 0 {vdd}
vload LOADS 0 {vdd}

* 50 MHz clock with 150 ps edges through 500 ohm; cycles: reset, write 0, read, split read
vclk clk_s 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclk clk_s CLK 500
vrst rst_s 0 pwl(0 0 15n 0 15.15n {vdd})
rrst rst_s RST_N 1k
vce ce_s 0 pwl(0 0 15n 0 15.15n {vdd})
rce ce_s CE 1k
vwe we_s 0 pwl(0 0 15n 0 15.15n {vdd} 35n {vdd} 35.15n 0)
rwe we_s WE 1k
vts ts_s 0 pwl(0 0 55n 0 55.15n {vdd} 75n {vdd} 75.15n 0)
rts ts_s TSPLIT 1k
rd D 0 1k

xctrl CLK RST_N CE WE TSPLIT 0 0 0 0 RA3 RA2 RA1 RA0 RD WR TS SUPPLY 0 ctrl
xtiming CLK RD WR TS PRE_N EQ_N WLEN WDE SAE DCK SUPPLY 0 timing

* the selected row and the 15 others on WLEN
xrow SUPPLY SUPPLY WLEN WL WLB SUPPLY 0 rowdrv
cwlen WLEN 0 {15 * c_wlen_row + c_row_net}
cwl WL 0 {15 * c_wl_cell + c_wordline}
cwlb WLB 0 {15 * c_wlb_cell + c_wordline}

* one column with its 16 cells, cell 0 on the selected row, trim at code 8
xcol BL BLB D Q PRE_N EQ_N WDE SAE DCK RST_N SUPPLY 0 0 0 SUPPLY SUPPLY SUPPLY 0 column
xcell0 BL BLB WL WLB SUPPLY 0 bitcell
xcell1 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell2 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell3 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell4 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell5 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell6 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell7 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell8 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell9 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell10 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell11 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell12 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell13 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell14 BL BLB 0 SUPPLY SUPPLY 0 bitcell
xcell15 BL BLB 0 SUPPLY SUPPLY 0 bitcell
cbl BL 0 {c_bitline}
cblb BLB 0 {c_bitline}
* every cell set, so that none starts at VDD/2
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
xqload qload Q LOADS 0 sg13g2_inv_1
cq Q 0 10f

* the 15 other columns on the column nets
xothers PRE_N EQ_N WDE SAE DCK column_loads columns=15

.save v(CLK) v(WLEN) v(WL) v(PRE_N) v(EQ_N) v(SAE) v(DCK) v(SUPPLY) v(xcol.out) v(xcol.outb)
.save v(xcell0.q) v(xcell0.qb)
.tran 10p 85n
.control
run
let vhalf = v(SUPPLY)[0] / 2
let settled = 0.9 * v(SUPPLY)[0]

* write cycle: CLK rises at 25 ns and falls at 35 ns
meas tran t_write_q trig v(CLK) val=$&vhalf rise=1 td=24n targ v(xcell0.q) val=$&vhalf fall=1 td=24n
meas tran t_write_qb trig v(CLK) val=$&vhalf rise=1 td=24n targ v(xcell0.qb) val=$&vhalf rise=1 td=24n
meas tran t_wl_off_write trig v(CLK) val=$&vhalf fall=1 td=34n targ v(WL) val=$&vhalf fall=1 td=34n
meas tran t_pre_on_write trig v(CLK) val=$&vhalf fall=1 td=34n targ v(PRE_N) val=$&vhalf fall=1 td=34n
meas tran t_dck_on trig v(CLK) val=$&vhalf rise=1 td=24n targ v(DCK) val=$&vhalf rise=1 td=24n
meas tran t_dck_off trig v(CLK) val=$&vhalf fall=1 td=34n targ v(DCK) val=$&vhalf fall=1 td=34n

* read cycle: CLK rises at 45 ns and falls at 55 ns
meas tran t_wlen trig v(CLK) val=$&vhalf rise=1 td=44n targ v(WLEN) val=$&vhalf rise=1 td=44n
meas tran t_wl_off trig v(CLK) val=$&vhalf fall=1 td=54n targ v(WL) val=$&vhalf fall=1 td=54n
meas tran t_pre_on trig v(CLK) val=$&vhalf fall=1 td=54n targ v(PRE_N) val=$&vhalf fall=1 td=54n
meas tran t_sae_on trig v(CLK) val=$&vhalf fall=1 td=54n targ v(SAE) val=$&vhalf rise=1 td=54n
meas tran t_sae_off trig v(CLK) val=$&vhalf fall=1 td=54n targ v(SAE) val=$&vhalf fall=1 td=54n
let out_split = abs(v(xcol.out) - v(xcol.outb))
meas tran t_decision trig v(CLK) val=$&vhalf fall=1 td=54n targ out_split val=$&settled rise=1 td=54n

* split read: CLK rises at 65 ns; equalize must stay off and precharge on to the end of the cycle
meas tran eq_min min v(EQ_N) from=67n to=84.5n
meas tran pre_max max v(PRE_N) from=67n to=84.5n
meas tran split_sae_max max v(SAE) from=75n to=84.5n
meas tran t_split_sae_off trig v(CLK) val=$&vhalf fall=1 td=74n targ v(SAE) val=$&vhalf fall=1 td=74n

let write_time_ns = 1e9 * max(t_write_q, t_write_qb)
let decode_delay_ns = 1e9 * t_wlen
let precharge_after_wl_ns = 1e9 * min(t_pre_on - t_wl_off, t_pre_on_write - t_wl_off_write)
let precharge_after_sae_ns = 1e9 * (t_pre_on - t_sae_on)
let decision_before_precharge_ns = 1e9 * (t_pre_on - t_decision)
let sae_after_wl_ns = 1e9 * (t_sae_on - t_wl_off)
let sae_end_ns = 1e9 * t_sae_off
let latch_after_wl_ns = 1e9 * (t_dck_off - t_wl_off_write)
let latch_close_ns = 1e9 * t_dck_on
let split_eq_off = eq_min / v(SUPPLY)[0]
let split_pre_on = 1 - pre_max / v(SUPPLY)[0]
let split_sae_high = split_sae_max / v(SUPPLY)[0]
let split_sae_end_ns = 1e9 * t_split_sae_off
echo "write_time_ns = $&write_time_ns"
echo "decode_delay_ns = $&decode_delay_ns"
echo "precharge_after_wl_ns = $&precharge_after_wl_ns"
echo "precharge_after_sae_ns = $&precharge_after_sae_ns"
echo "decision_before_precharge_ns = $&decision_before_precharge_ns"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "sae_end_ns = $&sae_end_ns"
echo "latch_after_wl_ns = $&latch_after_wl_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "split_eq_off = $&split_eq_off"
echo "split_pre_on = $&split_pre_on"
echo "split_sae_high = $&split_sae_high"
echo "split_sae_end_ns = $&split_sae_end_ns"
.endc
.end
