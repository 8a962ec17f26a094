* lovage column supply header
.subckt lovage_header rdsel rdsel_b vc vdd vddc vss

* break-before-make gate drive
* each header turns on only once the other gate has turned its device off, so vdd never shorts to vddc
xgr rdsel hold_g read_g vdd vss lovage_nand2_2
xgh rdsel_b read_g hold_g vdd vss lovage_nand2_2

* read header, vc to vdd, two fingers of 2 um
* brings about 75 fF of column (wire and the sixteen storage nodes on vc) within 20 mV of vdd before the
* word line opens; 0.25 um long because it holds 0.3 V across it in standby, which at 0.15 um leaked about
* 15 nA a micron at ff
xpr0 vc read_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr1 vc read_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold header, vc to vddc
* sinks the returned read charge back into vddc within the half cycle; off only in reads, so 0.15 um
xph vc hold_g vddc vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
