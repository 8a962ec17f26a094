* lovage control

* delay segments, two long-channel inverters and a fast buffer that gives both senses
* with sharp edges, so each segment's delay is set by its own channel length
* at tt with one gate of load: 0.27 ns at l=0.3, about 0.32 at 0.4, 0.42 at 0.5, about 0.5 at 0.6;
* about 1.55 times that at ss and 0.75 times at ff

.subckt lovage_delay_30 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

.subckt lovage_delay_40 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

.subckt lovage_delay_60 a y yb vdd vss
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 n2 yb vdd vss lovage_inv_1
x4 yb y vdd vss lovage_inv_1
.ends

* read-column clock gate
* en is latched while ck is low, y = ck and en; the four gates share one inverted clock
.subckt lovage_read_gate ck ckb en y vdd vss
xin en l ckb ck vdd vss lovage_tgate
xl l lb vdd vss lovage_inv_1
xlf lb lf vdd vss lovage_inv_weak
xlk lf l ck ckb vdd vss lovage_tgate
xg ck l yb vdd vss lovage_nand2_2
xo yb y vdd vss lovage_inv_3
.ends

.subckt lovage_control clk ce we cal a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b rdin0 rdin1 rdin2 rdin3 calq
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ cs0 cs1 cs2 cs3 pre_b wlen wen sae vdd vss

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
xirw ce calb rwnextb vdd vss lovage_nand2_1
xirwi rwnextb rwnext vdd vss lovage_inv_1

* cycle clock
* gck runs only in cycles with ce high, so the registers and the delay chain stay still when idle
xicgce ck ce gck vdd vss lovage_icg

* input registers
* the registers on gck and the read gates share one inverted clock
xgckb gck gckb vdd vss lovage_inv_3
* ce is clocked every cycle so that csel falls in an idle cycle
xfce ce ck ceq ceqb vdd vss lovage_dff
xfcal cal gck gckb calq calqb vdd vss lovage_dff_pair
xfrd rdnext gck gckb rdm rdmb vdd vss lovage_dff_pair
xfwe wrnext gck gckb wrm wrmb vdd vss lovage_dff_pair
xfrw rwnext gck gckb rwm rwmb vdd vss lovage_dff_pair
xfa0 a0 gck gckb ca0 ca0b vdd vss lovage_dff_pair
xfa1 a1 gck gckb ca1 ca1b vdd vss lovage_dff_pair
xfa2 a2 gck gckb ra2 ra2b vdd vss lovage_dff_pair
xfa3 a3 gck gckb ra3 ra3b vdd vss lovage_dff_pair
xfa4 a4 gck gckb ra4 ra4b vdd vss lovage_dff_pair
xfa5 a5 gck gckb ra5 ra5b vdd vss lovage_dff_pair

* write data, clocked in write cycles only
xicg ck wrnext gckd vdd vss lovage_icg
xgckdb gckd gckdb vdd vss lovage_inv_2
xfd0 din0 gckd gckdb rdin0 rdin0b vdd vss lovage_dff_pair
xfd1 din1 gckd gckdb rdin1 rdin1b vdd vss lovage_dff_pair
xfd2 din2 gckd gckdb rdin2 rdin2b vdd vss lovage_dff_pair
xfd3 din3 gckd gckdb rdin3 rdin3b vdd vss lovage_dff_pair

* read supply of each column group
* the header must turn at the edge, before the registers settle, so its column is decoded from the pins
* and latched while gck is low; rdc is then gck and that latch, and falls with the falling clock edge
xia0 a0 a0b vdd vss lovage_inv_1
xia1 a1 a1b vdd vss lovage_inv_1
xer0 rdnext a1b a0b renb0 vdd vss lovage_nand3_2
xer1 rdnext a1b a0 renb1 vdd vss lovage_nand3_2
xer2 rdnext a1 a0b renb2 vdd vss lovage_nand3_2
xer3 rdnext a1 a0 renb3 vdd vss lovage_nand3_2
xei0 renb0 ren0 vdd vss lovage_inv_1
xei1 renb1 ren1 vdd vss lovage_inv_1
xei2 renb2 ren2 vdd vss lovage_inv_1
xei3 renb3 ren3 vdd vss lovage_inv_1
xrg0 gck gckb ren0 rdc0 vdd vss lovage_read_gate
xrg1 gck gckb ren1 rdc1 vdd vss lovage_read_gate
xrg2 gck gckb ren2 rdc2 vdd vss lovage_read_gate
xrg3 gck gckb ren3 rdc3 vdd vss lovage_read_gate

* column decode
xc0 ceq ca1b ca0b cselb0 vdd vss lovage_nand3_2
xc1 ceq ca1b ca0 cselb1 vdd vss lovage_nand3_2
xc2 ceq ca1 ca0b cselb2 vdd vss lovage_nand3_2
xc3 ceq ca1 ca0 cselb3 vdd vss lovage_nand3_2
xcd0 cselb0 csel0 vdd vss lovage_inv_1
xcd1 cselb1 csel1 vdd vss lovage_inv_1
xcd2 cselb2 csel2 vdd vss lovage_inv_1
xcd3 cselb3 csel3 vdd vss lovage_inv_1

* delay chain from the cycle clock, three taps
* rdm, wrm and csel still hold the last cycle for one register delay after the edge,
* so ta must follow them by a margin at every corner
xdsupply gck ta tab vdd vss lovage_delay_30
xdrelease ta tb tbb vdd vss lovage_delay_30
xdsense tb tc tcb vdd vss lovage_delay_40

* the chain resets from the falling edge of gck in the same order, so each phase ends one tap after the
* one before it: the release window runs from tb rising to tc falling
xwin tbb tcb window vdd vss lovage_nand2_3

* column select
* read: ta until just after sae's tap; write: ta until ta falls, one tap before wen; never in calibration.
* rwm has a register of its own, since a mode taken from rdm and wrm settled after ta and let cs glitch
xcr0 rwm ca1b ca0b csrb0 vdd vss lovage_nand3_2
xcr1 rwm ca1b ca0 csrb1 vdd vss lovage_nand3_2
xcr2 rwm ca1 ca0b csrb2 vdd vss lovage_nand3_2
xcr3 rwm ca1 ca0 csrb3 vdd vss lovage_nand3_2
xci0 csrb0 csr0 vdd vss lovage_inv_1
xci1 csrb1 csr1 vdd vss lovage_inv_1
xci2 csrb2 csr2 vdd vss lovage_inv_1
xci3 csrb3 csr3 vdd vss lovage_inv_1
* cs falls two gates after the mux has shut: its fall couples into bl alone, and with the mux still
* open that charge reached the amplifier and cancelled the split of a stored 1 (access bench, tt and ss)
xcen tc wrmb csen0 vdd vss lovage_nand2_1
xcd4 csen0 csen1 vdd vss lovage_inv_1
xcd5 csen1 csen vdd vss lovage_inv_2
* ta buffered for the four cs gates
xtas tab tas vdd vss lovage_inv_2
xcn0 csr0 tas csen csb0 vdd vss lovage_nand3_4
xcn1 csr1 tas csen csb1 vdd vss lovage_nand3_4
xcn2 csr2 tas csen csb2 vdd vss lovage_nand3_4
xcn3 csr3 tas csen csb3 vdd vss lovage_nand3_4
xcs0 csb0 cs0 vdd vss lovage_inv_6
xcs1 csb1 cs1 vdd vss lovage_inv_6
xcs2 csb2 cs2 vdd vss lovage_inv_6
xcs3 csb3 cs3 vdd vss lovage_inv_6

* bitline precharge release, the whole window in every access
xprn0 csel0 window prb0 vdd vss lovage_nand2_1
xprn1 csel1 window prb1 vdd vss lovage_nand2_1
xprn2 csel2 window prb2 vdd vss lovage_nand2_1
xprn3 csel3 window prb3 vdd vss lovage_nand2_1
xpr0 prb0 pre_b0 vdd vss lovage_inv_2
xpr1 prb1 pre_b1 vdd vss lovage_inv_2
xpr2 prb2 pre_b2 vdd vss lovage_inv_2
xpr3 prb3 pre_b3 vdd vss lovage_inv_2

* read mux, low from tb until sae's tap in reads and calibration, through the window in a write
* it stays off after tc, so it does not reopen when sae falls
* each line carries about 61 fF, so a buffer drives it
xmse wrmb tc muxen vdd vss lovage_nand2_3
xsn0 csel0 window muxen seln0 vdd vss lovage_nand3_4
xsn1 csel1 window muxen seln1 vdd vss lovage_nand3_4
xsn2 csel2 window muxen seln2 vdd vss lovage_nand3_4
xsn3 csel3 window muxen seln3 vdd vss lovage_nand3_4
xsi0 seln0 sel0 vdd vss lovage_inv_2
xsi1 seln1 sel1 vdd vss lovage_inv_2
xsi2 seln2 sel2 vdd vss lovage_inv_2
xsi3 seln3 sel3 vdd vss lovage_inv_2
xsb0 sel0 sel_b0 vdd vss lovage_inv_4
xsb1 sel1 sel_b1 vdd vss lovage_inv_4
xsb2 sel2 sel_b2 vdd vss lovage_inv_4
xsb3 sel3 sel_b3 vdd vss lovage_inv_4

* data-line precharge release
xpd1 window windowb vdd vss lovage_inv_1
xpd2 windowb pre_b vdd vss lovage_inv_2

* write enable
* one gate slower than the column's release, since the write driver adds two more before its pull-down;
* it falls with the window, one tap after cs, so no written bitline floats while cs falls
xwen wrm window wenb vdd vss lovage_nand2_1
xwed wenb wen vdd vss lovage_inv_2

* word-line enable
* tb also waits for the registered row address and the predecoders; a read holds wlen only
* from tb to tc, because a pulse much shorter than that segment does not reach wlb through the
* row decoder; a write holds it from tb until ta falls, so that wlb is up a tap before the precharge
* returns even at ss, where the decoder takes about 0.5 ns
xwlr rdm tb tcb wlrb vdd vss lovage_nand3_2
xwlw wrm tb ta wlwb vdd vss lovage_nand3_2
xwl wlrb wlwb wlen vdd vss lovage_nand2_3

* sense enable, tc in reads and calibration
* as many gates from tc as the mux select, so the mux shuts as the latch fires
* two inverters drive sae, about 91 fF over the four slices; one alone left sae at 1.4 V in its pulse
* at ss in the first drawn slice and the latch never set
xsan tc wrmb saen vdd vss lovage_nand2_1
xsa1 saen sae1 vdd vss lovage_inv_1
xsa2 sae1 sae2 vdd vss lovage_inv_1
xsa3 sae2 sae3 vdd vss lovage_inv_1
xsab sae3 saeb vdd vss lovage_inv_2
xsad saeb sae vdd vss lovage_inv_4
xsad2 saeb sae vdd vss lovage_inv_4
.ends
