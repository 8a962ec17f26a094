* lovage column periphery
.subckt lovage_column bl blb dl dlb pre_b sel sel_b vdd vss

* precharge and equalize
* restores a fully written 40 fF bitline in under 1 ns at ss
xpb bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpbb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpe bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* read mux
* pfet passes the split near vdd; 1 um keeps its resistance a small part of the bitline's time constant
xmr bl sel_b dl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb blb sel_b dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write mux
* in series with the write driver; sized with it to pull the bitline below the write trip in 0.5 ns at ss
xmw bl sel dl vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmwb blb sel dlb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends
