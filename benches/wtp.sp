bitcell write trip
.include spice/bitcell.spice

vsupply vdd 0 {vdd}
vcell vcell 0 {vddc}

* row and column selected, cell supply held at vddc
vwordline wordline 0 0
rwordline wordline wlb 1k
vselect select 0 {vdd}
rselect select cs 1k
vbitline bitline 0 {vdd}
rbl bitline bl 100
vbitline_b bitline_b 0 {vdd}
rblb bitline_b blb 100

xcell bl blb wlb cs vcell vdd 0 lovage_bitcell

* A dc sweep ignores .ic, so the stored 1 is set with .nodeset and the sweep
* follows it from the first point.
.nodeset v(xcell.q)={vddc} v(xcell.qb)=0
.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(bl) v(xcell.q) v(xcell.qb)
dc vbitline $&supply 0 -1m
wrdata write_sweep.txt v(bl) v(xcell.q) v(xcell.qb)
.endc
.end
