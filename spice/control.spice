* lovage control

* delay segments, two long-channel inverters and a fast buffer that gives both senses
* with sharp edges, so each segment's delay is set by its own channel length
* at tt with one gate of load: 0.18 ns at l=0.15, 0.27 at 0.3, 0.42 at 0.5, 0.66 at 0.8;
* about 1.55 times that at ss and 0.75 times at ff

.subckt lovage_delay_15 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

.subckt lovage_delay_20 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

.subckt lovage_delay_30 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

.subckt lovage_delay_35 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

.subckt lovage_delay_45 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

.subckt lovage_delay_50 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

.subckt lovage_delay_88 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.88 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.88 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.88 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.88 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

* lsplit sets the word-line time before sae, and lwrite adds to it to make the write
* word-line width, so a longer split also lengthens the write
.subckt lovage_control clk ce we cal a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b rdin0 rdin1 rdin2 rdin3 calq
+ csel0 csel1 csel2 csel3 cs0 cs1 cs2 cs3 pre_b wlen rd wen sae vdd vss

* clock buffer
xcb1 clk clkb vdd vss lovage_inv_2
xcb2 clkb ck vdd vss lovage_inv_5

* cycle type, decoded ahead of the registers so that rdm and wrm load cleanly
* a cycle with cal high is a calibration cycle whatever we is
xiwe we web vdd vss lovage_inv_1
xical cal calb vdd vss lovage_inv_1
xird ce web calb rdnextb vdd vss lovage_nand3_2
xirdi rdnextb rdnext vdd vss lovage_inv_1
xiwr ce we calb wrnextb vdd vss lovage_nand3_2
xiwri wrnextb wrnext vdd vss lovage_inv_1

* input registers
xfce ce ck ceq ceqb vdd vss lovage_dff
xfcal cal ck calq calqb vdd vss lovage_dff
xfrd rdnext ck rdm rdmb vdd vss lovage_dff
xfwe wrnext ck wrm wrmb vdd vss lovage_dff
xfa0 a0 ck ca0 ca0b vdd vss lovage_dff
xfa1 a1 ck ca1 ca1b vdd vss lovage_dff
xfa2 a2 ck ra2 ra2b vdd vss lovage_dff
xfa3 a3 ck ra3 ra3b vdd vss lovage_dff
xfa4 a4 ck ra4 ra4b vdd vss lovage_dff
xfa5 a5 ck ra5 ra5b vdd vss lovage_dff

* write data, clocked in write cycles only
xicg ck wrnext gck vdd vss lovage_icg
xfd0 din0 gck rdin0 rdin0b vdd vss lovage_dff
xfd1 din1 gck rdin1 rdin1b vdd vss lovage_dff
xfd2 din2 gck rdin2 rdin2b vdd vss lovage_dff
xfd3 din3 gck rdin3 rdin3b vdd vss lovage_dff

xrw rdmb wrmb rw vdd vss lovage_nand2_2
xsnm ceqb wrm snm vdd vss lovage_nor2_1

* column decode
xc0 ceq ca1b ca0b cselb0 vdd vss lovage_nand3_2
xc1 ceq ca1b ca0 cselb1 vdd vss lovage_nand3_2
xc2 ceq ca1 ca0b cselb2 vdd vss lovage_nand3_2
xc3 ceq ca1 ca0 cselb3 vdd vss lovage_nand3_2
xcd0 cselb0 csel0 vdd vss lovage_inv_2
xcd1 cselb1 csel1 vdd vss lovage_inv_2
xcd2 cselb2 csel2 vdd vss lovage_inv_2
xcd3 cselb3 csel3 vdd vss lovage_inv_2

* delay chain from the buffered clock
* ta raises rd, tb cs, tc releases precharge, td raises wlen two gates later
* rdm, wrm and csel still hold the last cycle for one register delay after the edge,
* so ta must follow them by a margin at every corner (0.1 ns at tt)
xdstart ck ta tab vdd vss lovage_delay_30
xdheader ta tb tbb vdd vss lovage_delay_15
xdsupply tb tc tcb vdd vss lovage_delay_20
xtd1 tc tdb vdd vss lovage_inv_1
xtd2 tdb td vdd vss lovage_inv_1
xdsplit td ts tsb vdd vss lovage_delay_88
xdwrite ts tw twb vdd vss lovage_delay_35
xdrelease tw tx txb vdd vss lovage_delay_45
xdend tx ty tyb vdd vss lovage_delay_50

* read select
xrdw rdm ta txb rdb vdd vss lovage_nand3_2
xrdd rdb rd vdd vss lovage_inv_2

* column supply select, closed at tw in reads and at tx in writes
xcer rdm twb csrb vdd vss lovage_nand2_2
xcew wrm txb cswb vdd vss lovage_nand2_2
xcen csrb cswb csen vdd vss lovage_nand2_4
xcn0 csel0 tb csen csb0 vdd vss lovage_nand3_4
xcn1 csel1 tb csen csb1 vdd vss lovage_nand3_4
xcn2 csel2 tb csen csb2 vdd vss lovage_nand3_4
xcn3 csel3 tb csen csb3 vdd vss lovage_nand3_4
* cs carries 64 local-inverter sources and four columns of wire, about 150 fF
* so the edge is 0.25 ns from tb at tt; FO4 of a unit inverter is 73 ps (delay table)
xcs0 csb0 cs0 vdd vss lovage_inv_6
xcs1 csb1 cs1 vdd vss lovage_inv_6
xcs2 csb2 cs2 vdd vss lovage_inv_6
xcs3 csb3 cs3 vdd vss lovage_inv_6

* precharge release and write enable
xprn rw tc tyb preb_n vdd vss lovage_nand3_4
xprd preb_n pre_b vdd vss lovage_inv_3
xwen wrm tc txb wenb vdd vss lovage_nand3_2
xwed wenb wen vdd vss lovage_inv_2

* word-line enable
* td also waits for the registered row address and the predecoders (0.4 ns of margin at ff)
xwlr rdm td tsb wlrb vdd vss lovage_nand3_2
xwlw wrm td twb wlwb vdd vss lovage_nand3_2
xwl wlrb wlwb wlen vdd vss lovage_nand2_3

* sense enable
xsan snm ts txb saeb vdd vss lovage_nand3_4
xsad saeb sae vdd vss lovage_inv_3
.ends
