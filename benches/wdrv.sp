write driver bench of sram16x16: latch D, drive the bitlines, write one cell
.include $ROOT/spice/wireload.sp

vdd SUPPLY 0 {vdd}

* D is 0 when the latch closes at 2 ns and turns to 1 at 3 ns, which the latch must ignore
vd d_s 0 pwl(0 0 3n 0 3.15n {vdd})
rd d_s D 1k
vdck dck_s 0 pwl(0 0 2n 0 2.15n {vdd})
rdck dck_s DCK 1k
cdck DCK 0 {15 * 1.0f + c_column_net}

* enable and word line from 4 ns to 9 ns, through driver resistances
vwde wde_s 0 pwl(0 0 4n 0 4.15n {vdd} 9n {vdd} 9.15n 0)
rwde wde_s WDE 1k
cwde WDE 0 {15 * 2.0f + c_column_net}
vwl wl_s 0 pwl(0 0 4n 0 4.3n {vdd} 9n {vdd} 9.3n 0)
rwl wl_s WL 500
cwl WL 0 {15 * 0.4f + c_wordline}
vwlb wlb_s 0 pwl(0 {vdd} 4n {vdd} 4.3n 0 9n 0 9.3n {vdd})
rwlb wlb_s WLB 500
cwlb WLB 0 {15 * 0.5f + c_wordline}

xwdrv BL BLB D DCK WDE SUPPLY 0 wdrv

* bitlines precharged, cell 0 holds 1 and is written 0, the 15 others hold
cbl BL 0 {c_bitline}
cblb BLB 0 {c_bitline}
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
.ic v(BL)={vdd} v(BLB)={vdd}
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd}

.save v(BL) v(BLB) v(WDE) v(SUPPLY) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb)
.tran 10p 12n
.control
run
let vhalf = v(SUPPLY)[0] / 2
let tenth = v(SUPPLY)[0] / 10
meas tran bl_drive trig v(WDE) val=$&vhalf rise=1 targ v(BL) val=$&tenth fall=1
meas tran t_q trig v(WDE) val=$&vhalf rise=1 targ v(xcell0.q) val=$&vhalf fall=1
meas tran t_qb trig v(WDE) val=$&vhalf rise=1 targ v(xcell0.qb) val=$&vhalf rise=1
meas tran bl_end find v(BL) at=8.9n
meas tran blb_end find v(BLB) at=8.9n
meas tran other_split find v(xcell1.qb) at=11.9n
let bl_drive_ns = 1e9 * bl_drive
let cell_write_ns = 1e9 * max(t_q, t_qb)
let bl_low = bl_end / v(SUPPLY)[0]
let blb_high = blb_end / v(SUPPLY)[0]
let other_cell_kept = other_split / v(SUPPLY)[0]
echo "bl_drive_ns = $&bl_drive_ns"
echo "cell_write_ns = $&cell_write_ns"
echo "bl_low = $&bl_low"
echo "blb_high = $&blb_high"
echo "other_cell_kept = $&other_cell_kept"
.endc
.end
