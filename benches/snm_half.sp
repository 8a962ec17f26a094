half-selected bitcell butterfly
.include spice/bitcell.spice

vsupply vdd 0 {vdd}
vcell vcell 0 {vddc}

* active row, column not selected, bitlines precharged
vwordline wordline 0 0
rwordline wordline wlb 1k
vselect select 0 0
rselect select cs 1k
vbitline bitline 0 {vdd}
rbl bitline bl 100
rblb bitline blb 100

xcell bl blb wlb cs vcell vdd 0 lovage_bitcell

* Each storage node is forced in turn through a small resistor, which breaks the
* loop. The idle forcing resistor is set to 1 Tohm rather than removed.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1m
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12
.csparam cell_supply = {vddc}

.control
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb)

dc vforce_q 0 $&cell_supply 1m
wrdata butterfly_q.txt v(xcell.q) v(xcell.qb)

alter rforce_q = 1e12
alter rforce_qb = 1m
dc vforce_qb 0 $&cell_supply 1m
wrdata butterfly_qb.txt v(xcell.q) v(xcell.qb)
.endc
.end
