kick of the trim at every code when the sense amplifier's tail turns on

* The drawn sa loads the trim. SAE rises at 2 ns. Each kick is the change of V(TA) - V(TB) from before
* SAE to the moment the sa's tail gate (saed) crosses VDD/2.

.param b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}

* Hold a split well beyond the trim range, so that the sa decides the same way at every code and its
* kickback onto TA and TB drops out of the steps.
vbl bl 0 {vdd}
vblb blb 0 {vdd - 0.15}
vsae sae_source 0 pwl(0 0 2n 0 2.15n {vdd})
rsae sae_source sae 500

* code pins, each through 1 kOhm
vb3 b3_source 0 {b3*vdd}
vb2 b2_source 0 {b2*vdd}
vb1 b1_source 0 {b1*vdd}
vb0 b0_source 0 {b0*vdd}
rt3 b3_source t3 1k
rt2 b2_source t2 1k
rt1 b1_source t1 1k
rt0 b0_source t0 1k

xsa bl blb sae out outb ta tb vdd 0 sa
xtrim ta tb sae t3 t2 t1 t0 vdd 0 trim

.save v(ta) v(tb) v(xsa.saed) v(vdd)
.control
let kicks = vector(16)
let code = 0
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 10p 4n
  let half = v(vdd)[0] / 2
  meas tran tail when v(xsa.saed)=$&half rise=1
  meas tran ta0 find v(ta) at=1.9n
  meas tran tb0 find v(tb) at=1.9n
  meas tran ta1 find v(ta) at=$&tail
  meas tran tb1 find v(tb) at=$&tail
  let kicks[code] = 1e3 * ((ta1 - tb1) - (ta0 - tb0))
  let code = code + 1
end

* Report the smallest step between adjacent codes and the kick at both ends
let steps = kicks[1,15] - kicks[0,14]
let kick_min_step_mv = minimum(steps)
let kick_lsb_mv = (kicks[15] - kicks[0]) / 15
let kick_code0_mv = kicks[0]
let kick_code15_mv = kicks[15]
let tail_after_sae_ns = 1e9 * (tail - 2.075n)
print kicks
echo "kick_min_step_mv = $&kick_min_step_mv"
echo "kick_lsb_mv = $&kick_lsb_mv"
echo "kick_code0_mv = $&kick_code0_mv"
echo "kick_code15_mv = $&kick_code15_mv"
echo "tail_after_sae_ns = $&tail_after_sae_ns"
.endc
.end
