input-referred noise of the sense amplifier's first stage while it integrates

* ngspice has no periodic noise analysis, so this is an estimate. The first stage decides: its
* drains DA and DB integrate the pair's current until the second stage releases. DA and DB are
* held at a point of that ramp through 1 H chokes, so in .noise they act as integrating nodes, and the
* input-referred density is integrated from 1 MHz (slower noise stays put over a tester's read
* sequence) to 1/(2 T), the equivalent noise bandwidth of an integration over T. T is the time from
* SAE to the decision, taken from a transient of the same circuit with a 1 mV split.

* KLU gives wrong .noise results: use the sparse solver in this deck
.option sparse

.param split=0 sae_dc=0 ramp=0.3

vdd vdd 0 {vdd}
vbl bl 0 dc {vdd+split/2} ac 1
vblb blb 0 {vdd-split/2}
vsae sae_s 0 dc {sae_dc} pwl(0 0 1n 0 1.15n {vdd})
rsae sae_s sae 1k
vrst rst_n 0 {vdd}

* integrating nodes held on their ramp for the operating point only
vhold hold 0 {vdd-ramp}
lholda xsa.da hold 1
lholdb xsa.db hold 1

* trim code 8 and the output latch as loads
vb3 t3 0 {vdd}
vb2 t2 0 0
vb1 t1 0 0
vb0 t0 0 0

xsa bl blb sae out outb ta tb vdd 0 sa
xtrim ta tb sae t3 t2 t1 t0 vdd 0 trim
xlat out outb sae rst_n q vdd 0 doutlat

.control
* Time from SAE to the decision with a 1 mV split, chokes idle at a zero ramp
alterparam split=1m
alterparam ramp=0
reset
tran 2p 5n
let supply = v(vdd)[0]
let half = supply / 2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_out when v(out)=$&half rise=1
let window = t_out - t_sae
let band = 1 / (2 * window)

* Operating point with SAE high and the bitlines level, then the noise over the band
alterparam split=0
alterparam ramp=0.3
alterparam sae_dc=$&supply
reset
noise v(xsa.da, xsa.db) vbl lin 400 1meg $&band
setplot noise2
let noise_mv = 1e3 * inoise_total
setplot tran1
let window_ps = 1e12 * window
let band_ghz = 1e-9 * band
echo "integration_window_ps = $&window_ps"
echo "noise_band_ghz = $&band_ghz"
setplot noise2
echo "input_noise_mv = $&noise_mv"
.endc
.end
