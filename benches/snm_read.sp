accessed bitcell butterfly
.include spice/bitcell.spice

vsupply vdd 0 {vdd}
vhold hold 0 {vddc}
vcell vcell 0 {vdd}

* hold header of the column, off during a read
xhold vcell vdd hold vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* row and column selected, cell supply raised, bitlines precharged
vwordline wordline 0 0
rwordline wordline wlb 1k
vselect select 0 {vdd}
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
.csparam cell_supply = {vdd}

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
