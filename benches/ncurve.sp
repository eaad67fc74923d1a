bit cell N-curves, read and write
* Q is forced by vq and the current into it is recorded. Read first with both
* bitlines at VDD, then write 0 into Q with BL pulled to ground.

.csparam vdd={vdd}

xcell bl blb wl wlb vdd 0 bitcell

* supply and word lines, both access devices on
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vwlb wlb 0 0

* bitlines, read condition
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* node forcing
vq xcell.q 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set vtop = $&vdd

* read N-curve
dc vq 0 $vtop 1m
let iin = -i(vq)
wrdata ncurve_read.txt v(xcell.q) iin v(xcell.qb)

* write N-curve
alter vbl dc = 0
dc vq 0 $vtop 1m
let iin = -i(vq)
wrdata ncurve_write.txt v(xcell.q) iin v(xcell.qb)
.endc

.end
