* lovage write driver
.subckt lovage_writedrv dl dlb din wen pre_b vdd vss

* data gating
* din high writes a 1, so dlb is pulled low and bl stays high
xnd1 din wen one_b vdd vss lovage_nand2_1
xni1 one_b one vdd vss lovage_inv_2r
xinv din din_b vdd vss lovage_inv_1
xnd0 din_b wen zero_b vdd vss lovage_nand2_1
xni0 zero_b zero vdd vss lovage_inv_2r

* pull-downs
* 2.5 um with the 1.26 um mux gives about 3 kohm to ground from a bitline
xdb dlb one vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xd dl zero vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

* data line precharge
xpd dl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdb dlb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpe dl pre_b dlb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
