bit cell butterfly, read condition
* Q and QB are forced in turn through resistors, so the one instance keeps its own
* mismatch for both transfer curves. The idle forcing resistor is switched to 1 Tohm.

.param wlb_high=0
.csparam vdd={vdd}

xcell bl blb wl wlb vdd 0 bitcell

* supply and read condition
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vwlb wlb 0 {vdd*wlb_high}

* loop breakers
vq fq 0 0
rq fq xcell.q 1m
vqb fqb 0 0
rqb fqb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set vtop = $&vdd

* QB against forced Q
dc vq 0 $vtop 1m
wrdata butterfly_q.txt v(xcell.q) v(xcell.qb)

* Q against forced QB
alter rq = 1e12
alter rqb = 1m
dc vqb 0 $vtop 1m
wrdata butterfly_qb.txt v(xcell.qb) v(xcell.q)
.endc

.end
