predecoder bench of sram16x16: one 2-to-4 predecoder with its four row-gate loads a line
.include $ROOT/spice/wireload.sp

vdd SUPPLY 0 {vdd}

* addresses 0, 1, 2, 3, 0 for 5 ns each, from a register's output resistance
va1 a1_s 0 pwl(0 0 10n 0 10.15n {vdd} 20n {vdd} 20.15n 0)
ra1 a1_s A1 1k
va0 a0_s 0 pwl(0 0 5n 0 5.15n {vdd} 10n {vdd} 10.15n 0 15n 0 15.15n {vdd} 20n {vdd} 20.15n 0)
ra0 a0_s A0 1k

xpredec A1 A0 P3 P2 P1 P0 SUPPLY 0 predec

* each line drives the first gate input of four rows, WLEN low, and the row wire
cwire0 P0 0 {c_row_net}
xrow0_0 P0 SUPPLY 0 WL0_0 WLB0_0 SUPPLY 0 rowdrv
xrow0_1 P0 SUPPLY 0 WL0_1 WLB0_1 SUPPLY 0 rowdrv
xrow0_2 P0 SUPPLY 0 WL0_2 WLB0_2 SUPPLY 0 rowdrv
xrow0_3 P0 SUPPLY 0 WL0_3 WLB0_3 SUPPLY 0 rowdrv
cwire1 P1 0 {c_row_net}
xrow1_0 P1 SUPPLY 0 WL1_0 WLB1_0 SUPPLY 0 rowdrv
xrow1_1 P1 SUPPLY 0 WL1_1 WLB1_1 SUPPLY 0 rowdrv
xrow1_2 P1 SUPPLY 0 WL1_2 WLB1_2 SUPPLY 0 rowdrv
xrow1_3 P1 SUPPLY 0 WL1_3 WLB1_3 SUPPLY 0 rowdrv
cwire2 P2 0 {c_row_net}
xrow2_0 P2 SUPPLY 0 WL2_0 WLB2_0 SUPPLY 0 rowdrv
xrow2_1 P2 SUPPLY 0 WL2_1 WLB2_1 SUPPLY 0 rowdrv
xrow2_2 P2 SUPPLY 0 WL2_2 WLB2_2 SUPPLY 0 rowdrv
xrow2_3 P2 SUPPLY 0 WL2_3 WLB2_3 SUPPLY 0 rowdrv
cwire3 P3 0 {c_row_net}
xrow3_0 P3 SUPPLY 0 WL3_0 WLB3_0 SUPPLY 0 rowdrv
xrow3_1 P3 SUPPLY 0 WL3_1 WLB3_1 SUPPLY 0 rowdrv
xrow3_2 P3 SUPPLY 0 WL3_2 WLB3_2 SUPPLY 0 rowdrv
xrow3_3 P3 SUPPLY 0 WL3_3 WLB3_3 SUPPLY 0 rowdrv

.save v(A1) v(A0) v(P0) v(P1) v(P2) v(P3) v(SUPPLY)
.tran 10p 25n
.control
run
let vhalf = v(SUPPLY)[0] / 2
* selected line rising after each address change, and the line it replaces falling
meas tran rise0 trig at=5.075n targ v(P1) val=$&vhalf rise=1 td=5n
meas tran fall0 trig at=5.075n targ v(P0) val=$&vhalf fall=1 td=5n
meas tran rise1 trig at=10.075n targ v(P2) val=$&vhalf rise=1 td=10n
meas tran fall1 trig at=10.075n targ v(P1) val=$&vhalf fall=1 td=10n
meas tran rise2 trig at=15.075n targ v(P3) val=$&vhalf rise=1 td=15n
meas tran fall2 trig at=15.075n targ v(P2) val=$&vhalf fall=1 td=15n
meas tran rise3 trig at=20.075n targ v(P0) val=$&vhalf rise=1 td=20n
meas tran fall3 trig at=20.075n targ v(P3) val=$&vhalf fall=1 td=20n
let predec_delay_ns = 1e9 * max(rise0, fall0)
let predec_delay_ns = max(predec_delay_ns, 1e9 * rise1)
let predec_delay_ns = max(predec_delay_ns, 1e9 * fall1)
let predec_delay_ns = max(predec_delay_ns, 1e9 * rise2)
let predec_delay_ns = max(predec_delay_ns, 1e9 * fall2)
let predec_delay_ns = max(predec_delay_ns, 1e9 * rise3)
let predec_delay_ns = max(predec_delay_ns, 1e9 * fall3)
* lines in the wrong state 1 ns before each change and at the end
let errors = 0
meas tran p0_4p9 find v(P0) at=4.9n
if (p0_4p9 < vhalf)
  let errors = errors + 1
end
meas tran p1_4p9 find v(P1) at=4.9n
if (p1_4p9 > vhalf)
  let errors = errors + 1
end
meas tran p2_4p9 find v(P2) at=4.9n
if (p2_4p9 > vhalf)
  let errors = errors + 1
end
meas tran p3_4p9 find v(P3) at=4.9n
if (p3_4p9 > vhalf)
  let errors = errors + 1
end
meas tran p0_9p9 find v(P0) at=9.9n
if (p0_9p9 > vhalf)
  let errors = errors + 1
end
meas tran p1_9p9 find v(P1) at=9.9n
if (p1_9p9 < vhalf)
  let errors = errors + 1
end
meas tran p2_9p9 find v(P2) at=9.9n
if (p2_9p9 > vhalf)
  let errors = errors + 1
end
meas tran p3_9p9 find v(P3) at=9.9n
if (p3_9p9 > vhalf)
  let errors = errors + 1
end
meas tran p0_14p9 find v(P0) at=14.9n
if (p0_14p9 > vhalf)
  let errors = errors + 1
end
meas tran p1_14p9 find v(P1) at=14.9n
if (p1_14p9 > vhalf)
  let errors = errors + 1
end
meas tran p2_14p9 find v(P2) at=14.9n
if (p2_14p9 < vhalf)
  let errors = errors + 1
end
meas tran p3_14p9 find v(P3) at=14.9n
if (p3_14p9 > vhalf)
  let errors = errors + 1
end
meas tran p0_19p9 find v(P0) at=19.9n
if (p0_19p9 > vhalf)
  let errors = errors + 1
end
meas tran p1_19p9 find v(P1) at=19.9n
if (p1_19p9 > vhalf)
  let errors = errors + 1
end
meas tran p2_19p9 find v(P2) at=19.9n
if (p2_19p9 > vhalf)
  let errors = errors + 1
end
meas tran p3_19p9 find v(P3) at=19.9n
if (p3_19p9 < vhalf)
  let errors = errors + 1
end
meas tran p0_24p9 find v(P0) at=24.9n
if (p0_24p9 < vhalf)
  let errors = errors + 1
end
meas tran p1_24p9 find v(P1) at=24.9n
if (p1_24p9 > vhalf)
  let errors = errors + 1
end
meas tran p2_24p9 find v(P2) at=24.9n
if (p2_24p9 > vhalf)
  let errors = errors + 1
end
meas tran p3_24p9 find v(P3) at=24.9n
if (p3_24p9 > vhalf)
  let errors = errors + 1
end
echo "predec_delay_ns = $&predec_delay_ns"
echo "errors = $&errors"
.endc
.end
