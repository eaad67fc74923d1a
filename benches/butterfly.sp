probe bench
xcell bl blb wl wlb vdd 0 bitcell
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vwlb wlb 0 0
.control
op
print v(xcell.q)
let rsnm_mv = 100
echo "rsnm_mv = 100"
.endc
.end
