precharge bench of sram16x16: one column's bitlines after a full-swing write
.include $ROOT/spice/wireload.sp

vdd SUPPLY 0 {vdd}

* precharge and equalize turn on 1 ns in, through the timing block's driver resistance,
* with the 15 other columns and the wire on each net
vpre pre_s 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
rpre pre_s PRE_N 1k
cpre PRE_N 0 {15 * 0.9f + c_column_net}
veq eq_s 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
req eq_s EQ_N 1k
ceq EQ_N 0 {15 * 0.2f + c_column_net}

xpre BL BLB PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge

* bitlines: wire and 16 cells with their word lines off, BL emptied by the write
cbl BL 0 {c_bitline}
cblb BLB 0 {c_bitline}
xcell0 BL BLB 0 SUPPLY SUPPLY 0 bitcell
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
.ic v(BL)=0 v(BLB)={vdd}
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.save v(BL) v(BLB) v(PRE_N) v(SUPPLY)
.tran 10p 12n
.control
run
let vhalf = v(SUPPLY)[0] / 2
let near_rail = v(SUPPLY)[0] - 0.01
meas tran t_pre_on when v(PRE_N)=$&vhalf fall=1
meas tran t_restored when v(BL)=$&near_rail rise=1
let t_window = t_pre_on + 5e-9
meas tran bl_at_5ns find v(BL) at=$&t_window
meas tran blb_at_5ns find v(BLB) at=$&t_window
let precharge_restore_ns = 1e9 * (t_restored - t_pre_on)
let rail_error_5ns_mv = 1000 * max(abs(v(SUPPLY)[0] - bl_at_5ns), abs(v(SUPPLY)[0] - blb_at_5ns))
echo "precharge_restore_ns = $&precharge_restore_ns"
echo "rail_error_5ns_mv = $&rail_error_5ns_mv"
.endc
.end
