* lovage bitcell
* Estimated area 4.4 um across the bitlines by 4.1 um along them (18 um2) under
* logic rules, not drawn. spice/array.spice takes its wire lengths from this pitch.
.subckt lovage_bitcell bl blb wlb cs vcell vdd vss

* storage pair
* pull-down 1.0/0.15 is the floor for a 20 mV threshold sigma, and carries 3.6 times
* the access current (330 against 218 uA/um at 1.6 V, gmid tables)
xpulldown_q q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulldown_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up 0.42/0.25: the off pull-up of every cell holds vddc across it, and at 0.15 um
* the 256 of them leaked 0.27 uA at ff, 85 C; the longer device is weaker, which
* raises the write trip, and has a lower threshold sigma
xpullup_q q qb vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpullup_qb qb q vcell vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* access pair
* 0.42/0.30 has about the threshold sigma of 0.84/0.15 (25 mV) but half its read
* current (120 uA at tt), which is still far more than the sense amplifier needs
xaccess_q bl lwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_qb blb lwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local word line
* minimum devices, since lwl carries only the two access gates (about 3 fF)
xlocal_p lwl wlb cs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlocal_n lwl wlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lovage_bitcell
