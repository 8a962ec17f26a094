* lovage control

* delay segments, two long-channel inverters and a fast buffer that gives both senses
* with sharp edges, so each segment's delay is set by its own channel length
* at tt with one gate of load: 0.27 ns at l=0.3, 0.42 at 0.5;
* about 1.55 times that at ss and 0.75 times at ff

.subckt lovage_delay_30 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

.subckt lovage_control clk ce we cal a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b rdin0 rdin1 rdin2 rdin3 calq
+ csel0 csel1 csel2 csel3 cs0 cs1 cs2 cs3 pre_b wlen rd wen sae vdd vss

* clock buffer
xcb1 clk clkb vdd vss lovage_inv_1
xcb2 clkb ck vdd vss lovage_inv_2

* cycle type, decoded ahead of the registers so that rdm and wrm load cleanly
* a cycle with cal high is a calibration cycle whatever we is
xiwe we web vdd vss lovage_inv_1
xical cal calb vdd vss lovage_inv_1
xird ce web calb rdnextb vdd vss lovage_nand3_2
xirdi rdnextb rdnext vdd vss lovage_inv_1
xiwr ce we calb wrnextb vdd vss lovage_nand3_2
xiwri wrnextb wrnext vdd vss lovage_inv_1

* cycle clock
* gck runs only in cycles with ce high, so the registers and the delay chain stay still when idle
xicgce ck ce gck vdd vss lovage_icg

* input registers
* ce is clocked every cycle so that csel falls in an idle cycle
xfce ce ck ceq ceqb vdd vss lovage_dff
xfcal cal gck calq calqb vdd vss lovage_dff
xfrd rdnext gck rdm rdmb vdd vss lovage_dff
xfwe wrnext gck wrm wrmb vdd vss lovage_dff
xfa0 a0 gck ca0 ca0b vdd vss lovage_dff
xfa1 a1 gck ca1 ca1b vdd vss lovage_dff
xfa2 a2 gck ra2 ra2b vdd vss lovage_dff
xfa3 a3 gck ra3 ra3b vdd vss lovage_dff
xfa4 a4 gck ra4 ra4b vdd vss lovage_dff
xfa5 a5 gck ra5 ra5b vdd vss lovage_dff

* write data, clocked in write cycles only
xicg ck wrnext gckd vdd vss lovage_icg
xfd0 din0 gckd rdin0 rdin0b vdd vss lovage_dff
xfd1 din1 gckd rdin1 rdin1b vdd vss lovage_dff
xfd2 din2 gckd rdin2 rdin2b vdd vss lovage_dff
xfd3 din3 gckd rdin3 rdin3b vdd vss lovage_dff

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

* delay chain from the cycle clock
* rdm, wrm and csel still hold the last cycle for one register delay after the edge,
* so ta must follow them by a margin at every corner
xdstart gck ta tab vdd vss lovage_delay_30
xdsupply ta tb tbb vdd vss lovage_delay_30
xdsense tb tc tcb vdd vss lovage_delay_50
xdselect tc td tdb vdd vss lovage_delay_30
xdend td te teb vdd vss lovage_delay_50
* the last two segments serve writes only, so a read stops the chain at te
xwgate te wrm tewb vdd vss lovage_nand2_1
xdwrite tewb tfb tf vdd vss lovage_delay_30
xdrelease tf tg tgb vdd vss lovage_delay_50

* read: rd and cs rise at ta, precharge is released and the word line pulsed at tb, sae
* rises at tc, 0.1 ns after the word line opens, cs falls at td, then rd, sae and
* precharge at te
* write: cs rises at ta, precharge is released, wen and the word line rise at tb, the word
* line falls at te and cs at tf, then wen and precharge at tg; the cs path is about
* 0.3 ns slower than that of wen, and wen must stay on while cs falls so that the written
* bitline is still driven
xrdw rdm ta teb rdb vdd vss lovage_nand3_2
xrdd rdb rd vdd vss lovage_inv_2

* column supply select
xcer rdm tdb csrb vdd vss lovage_nand2_1
xcew wrm tfb cswb vdd vss lovage_nand2_1
xcen csrb cswb csen vdd vss lovage_nand2_2
xcn0 csel0 ta csen csb0 vdd vss lovage_nand3_2
xcn1 csel1 ta csen csb1 vdd vss lovage_nand3_2
xcn2 csel2 ta csen csb2 vdd vss lovage_nand3_2
xcn3 csel3 ta csen csb3 vdd vss lovage_nand3_2
xcs0 csb0 cs0 vdd vss lovage_inv_4
xcs1 csb1 cs1 vdd vss lovage_inv_4
xcs2 csb2 cs2 vdd vss lovage_inv_4
xcs3 csb3 cs3 vdd vss lovage_inv_4

* precharge release
xprr rdm tb teb prrb vdd vss lovage_nand3_2
xprw wrm tb tgb prwb vdd vss lovage_nand3_2
xpre prrb prwb pre_b vdd vss lovage_nand2_3

* write enable
xwen wrm tb tgb wenb vdd vss lovage_nand3_2
xwed wenb wen vdd vss lovage_inv_2

* word-line enable
* tb also waits for the registered row address and the predecoders; a read holds wlen only
* from tb to tc, because a bitline moves about 3 V/ns at tt, and a pulse much shorter than
* that segment does not reach wlb through the row decoder
xwlr rdm tb tcb wlrb vdd vss lovage_nand3_2
xwlw wrm tb teb wlwb vdd vss lovage_nand3_2
xwl wlrb wlwb wlen vdd vss lovage_nand2_3

* sense enable
* two inverters drive sae because each drawn slice adds about 19 fF of wire to it; one alone
* left sae at 1.4 V in its pulse at ss and the latch never set
xsan snm tc teb saeb vdd vss lovage_nand3_4
xsad saeb sae vdd vss lovage_inv_4
xsad2 saeb sae vdd vss lovage_inv_4
.ends
