* lovage shared gates

* every pfet is 0.18 um long because most gates hold an off pfet with vdd across it in standby.
* at ff and 85 C such a pfet leaks about 50 nA per um at 0.15 um and about 1 nA at 0.18 um

* unit inverter, pfet twice the nfet for about equal edges
.subckt lovage_inv_1 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* latch feedback, weak so that the input gate overrides it
.subckt lovage_inv_weak a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* fans out to about eight unit gates
.subckt lovage_inv_2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* write driver gate, 10 fF of pull-down gate
.subckt lovage_inv_2r a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* clock-gate output, ten flip-flops and the first delay segment (about 40 fF)
.subckt lovage_inv_3 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* word-line driver, wlb carries 16 local inverters and 75 um of wire (about 35 fF)
.subckt lovage_inv_wl a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* sense-enable and read-mux drivers, sae about 91 fF and sel_b 61 fF
.subckt lovage_inv_4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* column-select driver, a cs line is about 89 fF and falls at sae's tap
.subckt lovage_inv_6 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends

* minimum, one or two gates of load
.subckt lovage_nand2_1 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* stacked nfets doubled to match the unit inverter
.subckt lovage_nand2_2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* drives a control line across the four slices
.subckt lovage_nand2_3 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* stacked nfets tripled to match the unit inverter
.subckt lovage_nand3_2 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* low predecoder, a predecode line and four row selects
.subckt lovage_nand3_4 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* stacked pfets doubled again to match the unit inverter
.subckt lovage_nor2_1 a b y vdd vss
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* row select, drives the word-line driver
.subckt lovage_nor2_2 a b y vdd vss
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* transmission gate, on while en is high
.subckt lovage_tgate a y en enb vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* positive-edge flip-flop
* state: master m (follows d while clk is low) and mb, slave s (holds the inverse of q)
.subckt lovage_dff d clk q qb vdd vss
xck clk ckb vdd vss lovage_inv_1

xin d m ckb clk vdd vss lovage_tgate
xm m mb vdd vss lovage_inv_1
xmf mb mf vdd vss lovage_inv_weak
xmk mf m clk ckb vdd vss lovage_tgate

xsl mb s clk ckb vdd vss lovage_tgate
xq s q vdd vss lovage_inv_2
xqb q qb vdd vss lovage_inv_1
xsk qb s ckb clk vdd vss lovage_tgate
.ends

* the same flip-flop on a clock pair that the registers of one clock share
.subckt lovage_dff_pair d clk ckb q qb vdd vss
xin d m ckb clk vdd vss lovage_tgate
xm m mb vdd vss lovage_inv_1
xmf mb mf vdd vss lovage_inv_weak
xmk mf m clk ckb vdd vss lovage_tgate

xsl mb s clk ckb vdd vss lovage_tgate
xq s q vdd vss lovage_inv_2
xqb q qb vdd vss lovage_inv_1
xsk qb s ckb clk vdd vss lovage_tgate
.ends

* clock gate: en is latched while clk is low, gclk = clk and en
* state: l (follows en while clk is low) and lb
.subckt lovage_icg clk en gclk vdd vss
xck clk ckb vdd vss lovage_inv_1

xin en l ckb clk vdd vss lovage_tgate
xl l lb vdd vss lovage_inv_1
xlf lb lf vdd vss lovage_inv_weak
xlk lf l clk ckb vdd vss lovage_tgate

xg clk l gb vdd vss lovage_nand2_2
xo gb gclk vdd vss lovage_inv_3
.ends
