* lovage column supply header
.subckt lovage_header rdsel rdsel_b vc vdd vddc vss

* break-before-make gate drive
* each header turns on only once the other gate has turned its device off, so vdd never shorts to vddc
xgr rdsel hold_g read_g vdd vss lovage_nand2_1
xgh rdsel_b read_g hold_g vdd vss lovage_nand2_1

* read header, vc to vdd
* charges about 40 fF of column by 0.3 V well before the word line opens; 0.25 um long because
* it holds 0.3 V across it in standby, which at 0.15 um leaked about 15 nA a column at ff
xpr vc read_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold header, vc to vddc
* sinks the returned read charge back into vddc; same size keeps the return under 0.5 ns
xph vc hold_g vddc vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
