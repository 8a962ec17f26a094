* lovage control

* one segment of the delay chain, two long-channel inverters and a fast buffer
* that gives both senses with sharp edges, so each segment's delay is set by its own l
* at tt with one gate of load: 0.18 ns at l=0.15, 0.27 at 0.3, 0.42 at 0.5, 0.66 at 0.8,
* 0.83 at 1.0; about 1.55 times that at ss and 0.75 times at ff
.subckt lovage_delay a y yb vdd vss l=0.5
x1 a n1 vdd vss lovage_inv wn=0.42 wp=0.42 l={l}
x2 n1 n2 vdd vss lovage_inv wn=0.42 wp=0.42 l={l}
x3 n2 yb vdd vss lovage_inv
x4 yb y vdd vss lovage_inv
.ends

* lsplit sets the word-line time before sae, and lwrite adds to it to make the write
* word-line width, so a longer split also lengthens the write
.subckt lovage_control clk ce we cal a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b rdin0 rdin1 rdin2 rdin3 calq
+ csel0 csel1 csel2 csel3 cs0 cs1 cs2 cs3 pre_b wlen rd wen sae vdd vss
+ lstart=0.3 lheader=0.15 lsupply=0.2 lsplit=0.88 lwrite=0.35 lrelease=0.45 lend=0.5

* clock buffer
xcb1 clk clkb vdd vss lovage_inv wn=0.84 wp=1.68
xcb2 clkb ck vdd vss lovage_inv wn=2.1 wp=4.2

* cycle type, decoded ahead of the registers so that rdm and wrm load cleanly
* a cycle with cal high is a calibration cycle whatever we is
xiwe we web vdd vss lovage_inv
xical cal calb vdd vss lovage_inv
xird ce web calb rdnextb vdd vss lovage_nand3
xirdi rdnextb rdnext vdd vss lovage_inv
xiwr ce we calb wrnextb vdd vss lovage_nand3
xiwri wrnextb wrnext vdd vss lovage_inv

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

xrw rdmb wrmb rw vdd vss lovage_nand2
xsnm ceqb wrm snm vdd vss lovage_nor2

* column decode
xc0 ceq ca1b ca0b cselb0 vdd vss lovage_nand3
xc1 ceq ca1b ca0 cselb1 vdd vss lovage_nand3
xc2 ceq ca1 ca0b cselb2 vdd vss lovage_nand3
xc3 ceq ca1 ca0 cselb3 vdd vss lovage_nand3
xcd0 cselb0 csel0 vdd vss lovage_inv wn=0.84 wp=1.68
xcd1 cselb1 csel1 vdd vss lovage_inv wn=0.84 wp=1.68
xcd2 cselb2 csel2 vdd vss lovage_inv wn=0.84 wp=1.68
xcd3 cselb3 csel3 vdd vss lovage_inv wn=0.84 wp=1.68

* delay chain from the buffered clock
* ta raises rd, tb cs, tc releases precharge, td raises wlen two gates later
* rdm, wrm and csel still hold the last cycle for one register delay after the edge,
* so ta must follow them by a margin at every corner (0.1 ns at tt)
xdstart ck ta tab vdd vss lovage_delay l={lstart}
xdheader ta tb tbb vdd vss lovage_delay l={lheader}
xdsupply tb tc tcb vdd vss lovage_delay l={lsupply}
xtd1 tc tdb vdd vss lovage_inv
xtd2 tdb td vdd vss lovage_inv
xdsplit td ts tsb vdd vss lovage_delay l={lsplit}
xdwrite ts tw twb vdd vss lovage_delay l={lwrite}
xdrelease tw tx txb vdd vss lovage_delay l={lrelease}
xdend tx ty tyb vdd vss lovage_delay l={lend}

* read select
xrdw rdm ta txb rdb vdd vss lovage_nand3
xrdd rdb rd vdd vss lovage_inv wn=0.84 wp=1.68

* column supply select, closed at tw in reads and at tx in writes
xcer rdm twb csrb vdd vss lovage_nand2
xcew wrm txb cswb vdd vss lovage_nand2
xcen csrb cswb csen vdd vss lovage_nand2 wn=1.68 wp=1.68
xcn0 csel0 tb csen csb0 vdd vss lovage_nand3 wn=1.68 wp=1.68
xcn1 csel1 tb csen csb1 vdd vss lovage_nand3 wn=1.68 wp=1.68
xcn2 csel2 tb csen csb2 vdd vss lovage_nand3 wn=1.68 wp=1.68
xcn3 csel3 tb csen csb3 vdd vss lovage_nand3 wn=1.68 wp=1.68
* cs carries 64 local-inverter sources and four columns of wire, about 150 fF
* so the edge is 0.25 ns from tb at tt; FO4 of a unit inverter is 73 ps (delay table)
xcs0 csb0 cs0 vdd vss lovage_inv wn=2.52 wp=5.04
xcs1 csb1 cs1 vdd vss lovage_inv wn=2.52 wp=5.04
xcs2 csb2 cs2 vdd vss lovage_inv wn=2.52 wp=5.04
xcs3 csb3 cs3 vdd vss lovage_inv wn=2.52 wp=5.04

* precharge release and write enable
xprn rw tc tyb preb_n vdd vss lovage_nand3 wn=1.68 wp=1.68
xprd preb_n pre_b vdd vss lovage_inv wn=1.26 wp=2.52
xwen wrm tc txb wenb vdd vss lovage_nand3
xwed wenb wen vdd vss lovage_inv wn=0.84 wp=1.68

* word-line enable
* td also waits for the registered row address and the predecoders (0.4 ns of margin at ff)
xwlr rdm td tsb wlrb vdd vss lovage_nand3
xwlw wrm td twb wlwb vdd vss lovage_nand3
xwl wlrb wlwb wlen vdd vss lovage_nand2 wn=1.26 wp=1.26

* sense enable
xsan snm ts txb saeb vdd vss lovage_nand3 wn=1.68 wp=1.68
xsad saeb sae vdd vss lovage_inv wn=1.26 wp=2.52
.ends
