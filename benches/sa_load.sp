bitline load of the sense amplifier alone
* The same steps as bitload.sp, with the trim and output latch replaced by their devices on TA, TB,
* OUT and OUTB, so that only the sense amplifier is a cell. BL is stepped by 100 mV with SAE low,
* then held at VDD through one SAE pulse.

vdd vdd 0 {vdd}
vbl bl 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd-0.1} 3.5n {vdd-0.1} 3.6n {vdd})
vblb blb 0 {vdd}
vsae sae 0 pwl(0 0 5n 0 5.2n {vdd} 7n {vdd} 7.2n 0)

xsa bl blb sae out outb ta tb vdd 0 sa

* trim's precharge devices and its fixed coupling gates on TA and TB
xprea ta sae vdd vdd sg13_lv_pmos w=0.15u l=2u
xpreb tb sae vdd vdd sg13_lv_pmos w=0.15u l=2u
xcapa 0 ta 0 0 sg13_lv_nmos w=1.8u l=0.5u
xcapb 0 tb 0 0 sg13_lv_nmos w=1.8u l=0.5u

* output latch's input devices on OUT and OUTB
xsetn set out 0 0 sg13_lv_nmos w=1.5u l=0.13u
xresn res outb 0 0 sg13_lv_nmos w=1.5u l=0.13u

.save i(vbl)
.tran 10p 10n
.meas tran bl_step_charge integ i(vbl) from=0.9n to=3.4n
.meas tran bl_load_ff param='abs(bl_step_charge) / 0.1 * 1e15'
.meas tran bl_sense_charge integ i(vbl) from=4.9n to=6.95n
.meas tran bl_sense_charge_fc param='-bl_sense_charge * 1e15'
.end
