bit cell bitline write-trip voltage
* The cell starts holding 1 on Q and BL falls in a DC sweep. Each point starts from
* the one before, so the cell keeps its state until it can't.

.csparam vdd={vdd}

xcell bl blb wl wlb vdd 0 bitcell

* supply, word lines and BLB
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vwlb wlb 0 0
vblb blb 0 {vdd}

* falling bitline
vbl bl 0 {vdd}

* stored 1 on the BL side
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
set vtop = $&vdd

dc vbl $vtop 0 -0.5m
wrdata write_trip.txt v(bl) v(xcell.q) v(xcell.qb)
.endc

.end
