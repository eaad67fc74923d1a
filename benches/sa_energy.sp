charge a read of one sense column: sa, trim and doutlat from their own supplies

* Four reads with full bitline swing: 1 then 1 again, 0 then 0 again, so Q changes in
* reads 1 and 3 and holds in reads 2 and 4. Each read is charged from one SAE rise to the next.

.param period=10n sae_at=4.5n sae_high=3n edge=0.15n

vsa vdd_sa 0 {vdd}
vtrim vdd_trim 0 {vdd}
vlat vdd_lat 0 {vdd}
vdrive vdd_drive 0 {vdd}
vpre vdd_pre 0 {vdd}
vload vdd_load 0 {vdd}

* bitlines with their cells' wire and precharge, precharge off in the high phase
cbl bl 0 20f
cblb blb 0 20f
vpren pre_s 0 pulse(0 {vdd} 0.5n {edge} {edge} {sae_at-edge} {period})
rpren pre_s pre_n 1k
xpret bl pre_n vdd_pre vdd_pre sg13_lv_pmos w=0.6u l=0.13u
xprec blb pre_n vdd_pre vdd_pre sg13_lv_pmos w=0.6u l=0.13u

* cell-like pull-downs: BLB in reads 1 and 2, BL in reads 3 and 4
vwlc wlc_s 0 pwl(0 0 0.8n 0 {0.8n+edge} {vdd} {sae_at} {vdd} {sae_at+edge} 0
+ {period+0.8n} 0 {period+0.8n+edge} {vdd} {period+sae_at} {vdd} {period+sae_at+edge} 0)
vwlt wlt_s 0 pwl(0 0 {2*period+0.8n} 0 {2*period+0.8n+edge} {vdd} {2*period+sae_at} {vdd} {2*period+sae_at+edge} 0
+ {3*period+0.8n} 0 {3*period+0.8n+edge} {vdd} {3*period+sae_at} {vdd} {3*period+sae_at+edge} 0)
rwlc wlc_s wlc 1k
rwlt wlt_s wlt 1k
xcellc blb wlc 0 0 sg13_lv_nmos w=0.3u l=0.13u
xcellt bl wlt 0 0 sg13_lv_nmos w=0.3u l=0.13u

* SAE from a driver on its own supply, with an ammeter at the amplifier's pin
vsaes saes 0 pulse({vdd} 0 {sae_at} {edge} {edge} {sae_high} {period})
xdrivep sae_drive saes vdd_drive vdd_drive sg13_lv_pmos w=1u l=0.13u
xdriven sae_drive saes 0 0 sg13_lv_nmos w=0.5u l=0.13u
vsaepin sae_drive sae 0

* output latch cleared at the start
vrst rst_n 0 pwl(0 0 0.3n 0 {0.3n+edge} {vdd})

* trim code 8, next to the centre
vb3 t3 0 {vdd}
vb2 t2 0 0
vb1 t1 0 0
vb0 t0 0 0

xsa bl blb sae out outb ta tb vdd_sa 0 sa
xtrim ta tb sae t3 t2 t1 t0 vdd_trim 0 trim
xlat out outb sae rst_n q vdd_lat 0 doutlat

* Q load as sg13g2_inv_1 and 10 fF on its own supply
xloadp qload q vdd_load vdd_load sg13_lv_pmos w=1.12u l=0.13u
xloadn qload q 0 0 sg13_lv_nmos w=0.74u l=0.13u
cq q 0 10f

.save v(vdd_sa) i(vsa) i(vtrim) i(vlat) i(vsaepin) v(q) v(sae)
.tran 10p 45n
.control
run
let supply = v(vdd_sa)[0]
let half = supply / 2
let t1 = 4.5n
let t2 = 14.5n
let t3 = 24.5n
let t4 = 34.5n
let t5 = 44.5n
let sae_off = t1 + 3.2n

* charge of each read from each supply
meas tran sa1 integ i(vsa) from=$&t1 to=$&t2
meas tran sa2 integ i(vsa) from=$&t2 to=$&t3
meas tran sa3 integ i(vsa) from=$&t3 to=$&t4
meas tran sa4 integ i(vsa) from=$&t4 to=$&t5
meas tran tl integ i(vtrim) from=$&t1 to=$&t5
meas tran la1 integ i(vlat) from=$&t1 to=$&t2
meas tran la2 integ i(vlat) from=$&t2 to=$&t3
meas tran la3 integ i(vlat) from=$&t3 to=$&t4
meas tran la4 integ i(vlat) from=$&t4 to=$&t5
meas tran saepin integ i(vsaepin) from=$&t1 to=$&sae_off
meas tran sae_rise1 when v(sae)=$&half rise=1
meas tran q_rise when v(q)=$&half rise=1
meas tran sae_rise3 when v(sae)=$&half rise=3
meas tran q_fall when v(q)=$&half fall=1
meas tran q1 find v(q) at=$&t2
meas tran q2 find v(q) at=$&t3
meas tran q3 find v(q) at=$&t4
meas tran q4 find v(q) at=$&t5

* Report each block in fC a read
let trim_fc = -1e15 * tl / 4
let sa_fc = -1e15 * (sa1 + sa2 + sa3 + sa4) / 4
let doutlat_change_fc = -1e15 * (la1 + la3) / 2
let doutlat_hold_fc = -1e15 * (la2 + la4) / 2
let sae_load_ff = 1e15 * saepin / supply
let read_errors = 0
if q1 < half
  let read_errors = read_errors + 1
end
if q2 < half
  let read_errors = read_errors + 1
end
if q3 > half
  let read_errors = read_errors + 1
end
if q4 > half
  let read_errors = read_errors + 1
end
echo "sa_read_fc = $&sa_fc"
echo "trim_read_fc = $&trim_fc"
echo "doutlat_change_fc = $&doutlat_change_fc"
echo "doutlat_hold_fc = $&doutlat_hold_fc"
echo "sae_load_ff = $&sae_load_ff"
let sae_to_q_ns = 1e9 * max(q_rise - sae_rise1, q_fall - sae_rise3)
echo "sae_to_q_ns = $&sae_to_q_ns"
echo "read_errors = $&read_errors"
.endc
.end
