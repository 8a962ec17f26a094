lovage slice: both data values read through one column with its array load
.include spice/bitcell.spice

* pin driver, an inverter pair with about 60 ps edges
.subckt pin_drive in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends

.param tsplit=0.2n period=5n

vdd vdd 0 {vdd}
vddc vddc 0 {vddc}
vdrive drive 0 {vdd}

* three reads of column 0: row 1 (0), row 0 (1), row 1 (0); the first sets the output latch, so each of
* the other two must move dout
* the header turns at the cycle start, cs rises at the first tap, precharge and mux release at the second
* with the word line, and sae's tap closes the mux and drops cs
vrdc rdc_s 0 pulse(0 {vdd} 0.1n 60p 60p 2.6n {period})
vcs cs_s 0 pulse(0 {vdd} 0.5n 60p 60p {0.5n + tsplit} {period})
vpre pre_s 0 pulse(0 {vdd} 0.9n 60p 60p 1.9n {period})
vsel sel_s 0 pulse({vdd} 0 0.9n 60p 60p {0.1n + tsplit} {period})
vsae sae_s 0 pulse(0 {vdd} {1.0n + tsplit} 60p 60p 1.2n {period})
vwl0 wl0_s 0 pwl(0 0 {period + 1.0n} 0 {period + 1.06n} {vdd} {period + 1.0n + tsplit} {vdd}
+ {period + 1.06n + tsplit} 0)
vwl1 wl1_s 0 pwl(0 0 1.0n 0 1.06n {vdd} {1.0n + tsplit} {vdd} {1.06n + tsplit} 0
+ {2 * period + 1.0n} 0 {2 * period + 1.06n} {vdd} {2 * period + 1.0n + tsplit} {vdd}
+ {2 * period + 1.06n + tsplit} 0)
xdrdc rdc_s rdc0 drive 0 pin_drive
xdcs cs_s cs0 drive 0 pin_drive
xdpre0 pre_s pre_b0 drive 0 pin_drive
xdpre pre_s pre_b drive 0 pin_drive
xdsel sel_s sel_b0 drive 0 pin_drive
xdsae sae_s sae drive 0 pin_drive

* word lines are active low: the driver pair inverts twice, so the source pulses high to select
vwlb wlb_s 0 0
xdwl0 wl0_s wl0 drive 0 pin_drive
xiwl0 wl0 wlb0 vdd 0 wl_invert
xdwl1 wl1_s wl1 drive 0 pin_drive
xiwl1 wl1 wlb1 vdd 0 wl_invert
xdwlr wlb_s wlr drive 0 pin_drive
xiwlr wlr wlb_rest vdd 0 wl_invert

.subckt wl_invert in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends

* unselected columns, write path and trim held still
vlow low 0 0
vcal cal 0 0
vwen wen 0 0
vdin din 0 0
vrdc1 rdc1 0 0
vrdc2 rdc2 0 0
vrdc3 rdc3 0 0
vpre1 pre_b1 0 0
vpre2 pre_b2 0 0
vpre3 pre_b3 0 0
vsel1 sel_b1 0 {vdd}
vsel2 sel_b2 0 {vdd}
vsel3 sel_b3 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* column 0 with sixteen cells and its wire, as the array presents it
xr0 bl0 blb0 wlb0 cs0 vc0 vdd 0 lovage_bitcell
xr1 bl0 blb0 wlb1 cs0 vc0 vdd 0 lovage_bitcell
xr2 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr3 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr4 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr5 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr6 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr7 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr8 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr9 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr10 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr11 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr12 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr13 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr14 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
xr15 bl0 blb0 wlb_rest cs0 vc0 vdd 0 lovage_bitcell
cbl0 bl0 0 8.2f
cblb0 blb0 0 8.2f
ccs0 cs0 0 8.2f
cvc0 vc0 0 8.2f
ccsbl0 cs0 bl0 4.92f
cvcblb0 vc0 blb0 4.92f
cbl1 bl1 0 48f
cblb1 blb1 0 48f
cvc1 vc1 0 30f
cbl2 bl2 0 48f
cblb2 blb2 0 48f
cvc2 vc2 0 30f
cbl3 bl3 0 48f
cblb3 blb3 0 48f
cvc3 vc3 0 30f
cwl0 wlb0 0 14f
cwl1 wlb1 0 14f

xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc 0 lovage_slice

* next stage of dout: a 4x inverter and 15 fF
xln dnext dout 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xlp dnext dout vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
cdout dout 0 15f

* row 0 holds 1, row 1 holds 0, the rest alternate
.ic v(xr0.q)={vddc}
.ic v(xr0.qb)=0
.ic v(xr1.q)=0
.ic v(xr1.qb)={vddc}
.ic v(xr2.q)={vddc}
.ic v(xr2.qb)=0
.ic v(xr3.q)=0
.ic v(xr3.qb)={vddc}
.ic v(xr4.q)={vddc}
.ic v(xr4.qb)=0
.ic v(xr5.q)=0
.ic v(xr5.qb)={vddc}
.ic v(xr6.q)={vddc}
.ic v(xr6.qb)=0
.ic v(xr7.q)=0
.ic v(xr7.qb)={vddc}
.ic v(xr8.q)={vddc}
.ic v(xr8.qb)=0
.ic v(xr9.q)=0
.ic v(xr9.qb)={vddc}
.ic v(xr10.q)={vddc}
.ic v(xr10.qb)=0
.ic v(xr11.q)=0
.ic v(xr11.qb)={vddc}
.ic v(xr12.q)={vddc}
.ic v(xr12.qb)=0
.ic v(xr13.q)=0
.ic v(xr13.qb)={vddc}
.ic v(xr14.q)={vddc}
.ic v(xr14.qb)=0
.ic v(xr15.q)=0
.ic v(xr15.qb)={vddc}

.meas tran d1 find v(dout) at={period - 0.5n}
.meas tran d2 find v(dout) at={2 * period - 0.5n}
.meas tran d3 find v(dout) at={3 * period - 0.5n}
.meas tran reads_ok param='(d1 < vdd / 2 ? 1 : 0) + (d2 > vdd / 2 ? 1 : 0) + (d3 < vdd / 2 ? 1 : 0)'
.meas tran split2 find par('v(bl0) - v(blb0)') when v(sae)={vdd / 2} rise=2
.meas tran split3 find par('v(blb0) - v(bl0)') when v(sae)={vdd / 2} rise=3
.meas tran split_min_mv param='min(split2, split3) * 1000'
.meas tran dout_rise trig v(sae) val={vdd / 2} rise=2 targ v(dout) val={vdd / 2} rise=1
.meas tran dout_fall trig v(sae) val={vdd / 2} rise=3 targ v(dout) val={vdd / 2} fall=1
.meas tran sae_to_dout_ps param='max(dout_rise, dout_fall) * 1e12'

* vc against vdd as the local word line of row 1 rises, and the split at the amplifier's inputs
.meas tran vc_gap_mv find par('(v(vdd) - v(vc0)) * 1000') when v(xr1.lwl)={vdd / 2} rise=1
.meas tran dl_split2 find par('v(xslice.dl) - v(xslice.dlb)') when v(sae)={vdd / 2} rise=2
.meas tran dl_split3 find par('v(xslice.dlb) - v(xslice.dl)') when v(sae)={vdd / 2} rise=3
.meas tran dl_split_min_mv param='min(dl_split2, dl_split3) * 1000'

.save v(dout) v(sae) v(bl0) v(blb0) v(vc0) v(vdd) v(xr1.lwl) v(xslice.dl) v(xslice.dlb)
.tran 10p {3 * period} 0 50p
.end
