* lovage sense amplifier

* nodes set by .ic in macro benches: q and qb (dout follows q)
* other state nodes: di and dib (input-pair drains), setb and resetb (latch outputs), s and r
.subckt lovage_senseamp dl dlb sae cal trim0 trim1 trim2 trim3 dout vdd vss

* tail, cut once the latch has decided; at tt both integration nodes are near 0.2 V by then
* 1.6/0.3 in all sets the step with the bank below, and 1.2/0.3 left 2.24 mV at ss
xtail0 tail sae foot0 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18
xstop0 foot0 armed vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtail1 tail sae foot1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18
xstop1 foot1 armed vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* input pair, 1.6 um2 a side; the short channel keeps its gate small on dl
xinl di dl tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=4.29 ps=8.58
xinr dib dlb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=4.29 ps=8.58

* cross-coupled latch, 1.0 um2 nfets (4.6 mV kit sigma(vt))
xnl setb resetb di vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=2.29 ps=4.58
xnr resetb setb dib vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=2.29 ps=4.58
xpl setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* resets
xrdi di sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdib dib sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsetb setb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrresetb resetb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the tail is held at vdd while sae is low, so that a decision does not depend on how long ago the last one was
* minimum devices, one a half for the drawn symmetry, restore it within 0.5 mV in 2 ns at ss against the 5 ns
* that sae is low, and at 0.18 um they leak a tenth of what 0.15 um would into the tail while sae is high at ff
xrtail0 tail sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtail1 tail sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim steering: trim3 picks the node whose three lower banks switch; static, so no energy a read
xinv3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup0a di_trim0 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup0b di_trim0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun0a di_trim0 trim3 di_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun0b di_stack0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp0a dib_trim0 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp0b dib_trim0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0a dib_trim0 trim3_b dib_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0b dib_stack0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1a di_trim1 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1b di_trim1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1a di_trim1 trim3 di_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1b di_stack1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1a dib_trim1 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1b dib_trim1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1a dib_trim1 trim3_b dib_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1b dib_stack1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2a di_trim2 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2b di_trim2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun2a di_trim2 trim3 di_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun2b di_stack2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2a dib_trim2 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2b dib_trim2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2a dib_trim2 trim3_b dib_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2b dib_stack2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim banks: a unit is a 0.42/0.28 channel, on while its drive is low; the two higher banks use 0.53 um
* channels of two units each, and the mid-code channel is 0.42/0.15, half a unit
* the step scales with the length less about 0.026 um, and 0.27 um left 2.16 mV at ss on the compact layout
* code 8 + k loads di with k units and the mid-code channel, code 7 - k loads dib likewise
xa0_0 di_trim0 di di_trim0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1_0 di_trim1 di di_trim1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_0 di_trim2 di di_trim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_1 di_trim2 di di_trim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xah trim3_b di trim3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0_0 dib_trim0 dib dib_trim0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1_0 dib_trim1 dib dib_trim1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_0 dib_trim2 dib dib_trim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_1 dib_trim2 dib dib_trim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbh trim3 dib trim3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cal channels, on in reads: the longer one on di moves a read's offset by about a quarter step against
* the calibration, which centres the residue that the search leaves
xcal cal di cal vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalb cal dib cal vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* setb and resetb see only these inverters, so that the latch state does not load them
xbufsp s setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufsn s setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufrp r resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufrn r resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* armed falls once either side has decided
xarmp1 armstack s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmp2 armed r armstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmn1 armed s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmn2 armed r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, q = nor(r, qb), qb = nor(s, q)
xqp1 qstack r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 q qb qstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 q r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbp1 qbstack s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbp2 qb q qbstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbn1 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dout driver for a 4x inverter and 15 fF; its pfet is 0.2 um long for standby leakage
xdoutp dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdoutn dout qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
