gate loads of the column and row control nets
.include $ROOT/spice/wireload.sp

vdd SUPPLY 0 {vdd}

* Each net is ramped from 0 to VDD in 200 ps while its cell sits in the state it meets in a cycle.
* The load is the charge drawn by the ramp over VDD, Miller charge included.
.param ramp_start = 1n
.param ramp = 200p

* sense amplifier, trim and output latch on precharged bitlines, code 8
vsae SAE 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xsa SUPPLY SUPPLY SAE OUT OUTB TA TB SUPPLY 0 sa
xtrim TA TB SAE SUPPLY 0 0 0 SUPPLY 0 trim
xdoutlat OUT OUTB SAE SUPPLY Q SUPPLY 0 doutlat

* precharge and equalizer, both bitlines at the rail
vpre PRE_N 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
veq EQ_N 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xpre SUPPLY SUPPLY PRE_N EQ_N SUPPLY SUPPLY SUPPLY precharge

* write driver enable on a closed latch holding 0
vwde WDE 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xwdrv_e SUPPLY SUPPLY 0 SUPPLY WDE SUPPLY 0 wdrv

* latch clock with the driver off
vdck DCK 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xwdrv_k SUPPLY SUPPLY 0 DCK 0 SUPPLY 0 wdrv

* word line and its complement on one cell holding 1, and the bitline of an unselected cell
vwl WL 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xcell_n SUPPLY SUPPLY WL SUPPLY SUPPLY 0 bitcell
vwlb WLB 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xcell_p SUPPLY SUPPLY 0 WLB SUPPLY 0 bitcell
vbl BL 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xcell_b BL SUPPLY 0 SUPPLY SUPPLY 0 bitcell
.ic v(xcell_n.q)={vdd} v(xcell_n.qb)=0 v(xcell_p.q)={vdd} v(xcell_p.qb)=0 v(xcell_b.q)={vdd} v(xcell_b.qb)=0

* word line enable on a selected and an unselected row, each with its word line wires
vwlen_sel WLEN_SEL 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xrow_sel SUPPLY SUPPLY WLEN_SEL WL_SEL WLB_SEL SUPPLY 0 rowdrv
cwl_sel WL_SEL 0 {c_wordline}
cwlb_sel WLB_SEL 0 {c_wordline}
vwlen_off WLEN_OFF 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
xrow_off 0 SUPPLY WLEN_OFF WL_OFF WLB_OFF SUPPLY 0 rowdrv
cwl_off WL_OFF 0 {c_wordline}
cwlb_off WLB_OFF 0 {c_wordline}

.save v(SUPPLY) i(vsae) i(vpre) i(veq) i(vwde) i(vdck) i(vwl) i(vwlb) i(vbl) i(vwlen_sel) i(vwlen_off)
.tran 5p 4n 0 5p
.control
run
let supply = v(SUPPLY)[0]
let window_start = 0.5e-9
let window_stop = 4e-9
foreach net sae pre eq wde dck wl wlb bl wlen_sel wlen_off
  meas tran q_$net integ i(v$net) from=$&window_start to=$&window_stop
end
let c_sae_ff = -1e15 * q_sae / supply
let c_pre_ff = -1e15 * q_pre / supply
let c_eq_ff = -1e15 * q_eq / supply
let c_wde_ff = -1e15 * q_wde / supply
let c_dck_ff = -1e15 * q_dck / supply
let c_wl_ff = -1e15 * q_wl / supply
let c_wlb_ff = -1e15 * q_wlb / supply
let c_bl_ff = -1e15 * q_bl / supply
let c_wlen_sel_ff = -1e15 * q_wlen_sel / supply
let c_wlen_off_ff = -1e15 * q_wlen_off / supply
echo "c_sae_ff = $&c_sae_ff"
echo "c_pre_ff = $&c_pre_ff"
echo "c_eq_ff = $&c_eq_ff"
echo "c_wde_ff = $&c_wde_ff"
echo "c_dck_ff = $&c_dck_ff"
echo "c_wl_ff = $&c_wl_ff"
echo "c_wlb_ff = $&c_wlb_ff"
echo "c_bl_ff = $&c_bl_ff"
echo "c_wlen_sel_ff = $&c_wlen_sel_ff"
echo "c_wlen_off_ff = $&c_wlen_off_ff"
.endc
.end
