timing bench of sram16x16: phase generator and one row driver
.include $ROOT/spice/wireload.sp

* supply and a read cycle's register outputs
vdd SUPPLY 0 {vdd}
vrd rd_s 0 {vdd}
rrd rd_s RD 1k
vwr wr_s 0 0
rwr wr_s WR 1k
vts ts_s 0 0
rts ts_s TS 1k

* 50 MHz clock with 150 ps edges through 500 ohm
vclk clk_s 0 pulse(0 {vdd} 1n 150p 150p 9.85n 20n)
rclk clk_s CLK 500

xtiming CLK RD WR TS PRE_N EQ_N WLEN WDE SAE DCK SUPPLY 0 timing

* one selected row: both predecoded lines high
xrow SUPPLY SUPPLY WLEN WL WLB SUPPLY 0 rowdrv
cwl WL 0 {c_wordline}
cwlb WLB 0 {c_wordline}

* estimated loads of the other stages: 15 more row gates on WLEN, and per net 16 columns of gates and wire
cwlen WLEN 0 {15*0.9f + c_row_net}
cpre PRE_N 0 {16*2*0.9f + c_column_net}
ceq EQ_N 0 {16*0.45f + c_column_net}
cwde WDE 0 {16*3f + c_column_net}
csae SAE 0 {16*3f + c_column_net}
cdck DCK 0 {16*1.5f + c_column_net}

.save v(CLK) v(WLEN) v(WL) v(PRE_N) v(SAE) v(DCK) v(SUPPLY)
.tran 10p 22n
.control
run
let vhalf = v(SUPPLY)[0] / 2
meas tran t_wlen trig v(CLK) val=$&vhalf rise=1 targ v(WLEN) val=$&vhalf rise=1
meas tran t_wl_off trig v(CLK) val=$&vhalf fall=1 targ v(WL) val=$&vhalf fall=1
meas tran t_pre_on trig v(CLK) val=$&vhalf fall=1 targ v(PRE_N) val=$&vhalf fall=1
meas tran t_sae_on trig v(CLK) val=$&vhalf fall=1 targ v(SAE) val=$&vhalf rise=1
meas tran t_sae_off trig v(CLK) val=$&vhalf fall=1 targ v(SAE) val=$&vhalf fall=1
meas tran t_dck_off trig v(CLK) val=$&vhalf fall=1 targ v(DCK) val=$&vhalf fall=1
let decode_delay_ns = 1e9 * t_wlen
let precharge_after_wl_ns = 1e9 * (t_pre_on - t_wl_off)
let precharge_after_sae_ns = 1e9 * (t_pre_on - t_sae_on)
let sae_after_wl_ns = 1e9 * (t_sae_on - t_wl_off)
let sae_end_ns = 1e9 * t_sae_off
let latch_after_wl_ns = 1e9 * (t_dck_off - t_wl_off)
echo "decode_delay_ns = $&decode_delay_ns"
echo "precharge_after_wl_ns = $&precharge_after_wl_ns"
echo "precharge_after_sae_ns = $&precharge_after_sae_ns"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "sae_end_ns = $&sae_end_ns"
echo "latch_after_wl_ns = $&latch_after_wl_ns"
.endc
.end
