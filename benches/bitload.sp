bitline load of one sense column
* BL is stepped by 100 mV with SAE low, then held at VDD through one SAE pulse.
* Both figures are the charge that the sense amplifier and trim take from BL.

vdd vdd 0 {vdd}
vbl bl 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd-0.1} 3.5n {vdd-0.1} 3.6n {vdd})
vblb blb 0 {vdd}
vsae sae 0 pwl(0 0 5n 0 5.2n {vdd} 7n {vdd} 7.2n 0)
vrst rst_n 0 {vdd}

* balanced trim code 7
vb3 t3 0 0
vb2 t2 0 {vdd}
vb1 t1 0 {vdd}
vb0 t0 0 {vdd}

xsa bl blb sae out outb ta tb vdd 0 sa
xtrim ta tb sae t3 t2 t1 t0 vdd 0 trim
xlat out outb sae rst_n q vdd 0 doutlat

.save i(vbl) v(q)
.tran 10p 10n
.meas tran bl_step_charge integ i(vbl) from=0.9n to=3.4n
.meas tran bl_load_ff param='abs(bl_step_charge) / 0.1 * 1e15'
.meas tran bl_sense_charge integ i(vbl) from=4.9n to=6.95n
.meas tran bl_sense_charge_fc param='-bl_sense_charge * 1e15'
.meas tran bl_net_charge integ i(vbl) from=4.9n to=10n
.meas tran bl_net_charge_fc param='-bl_net_charge * 1e15'
.end
