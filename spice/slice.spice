* lovage bit slice
.subckt lovage_slice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3 csel0 csel1 csel2 csel3
+ rd pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc vss

* the read mux opens with csel and closes as sae rises, so the latch's kickback stays off the bitlines
xsaeb sae sae_b vdd vss lovage_inv_1

* column 0
xsb0 csel0 sae_b sel_b0 vdd vss lovage_nand2_1
xs0 sel_b0 sel0 vdd vss lovage_inv_1
xrn0 rd csel0 rdsel_b0 vdd vss lovage_nand2_1
xr0 rdsel_b0 rdsel0 vdd vss lovage_inv_1
xpn0 pre_b csel0 release_b0 vdd vss lovage_nand2_1
xp0 release_b0 release0 vdd vss lovage_inv_1
xh0 rdsel0 rdsel_b0 vc0 vdd vddc vss lovage_header
xc0 bl0 blb0 dl dlb release0 sel0 sel_b0 vdd vss lovage_column

* column 1
xsb1 csel1 sae_b sel_b1 vdd vss lovage_nand2_1
xs1 sel_b1 sel1 vdd vss lovage_inv_1
xrn1 rd csel1 rdsel_b1 vdd vss lovage_nand2_1
xr1 rdsel_b1 rdsel1 vdd vss lovage_inv_1
xpn1 pre_b csel1 release_b1 vdd vss lovage_nand2_1
xp1 release_b1 release1 vdd vss lovage_inv_1
xh1 rdsel1 rdsel_b1 vc1 vdd vddc vss lovage_header
xc1 bl1 blb1 dl dlb release1 sel1 sel_b1 vdd vss lovage_column

* column 2
xsb2 csel2 sae_b sel_b2 vdd vss lovage_nand2_1
xs2 sel_b2 sel2 vdd vss lovage_inv_1
xrn2 rd csel2 rdsel_b2 vdd vss lovage_nand2_1
xr2 rdsel_b2 rdsel2 vdd vss lovage_inv_1
xpn2 pre_b csel2 release_b2 vdd vss lovage_nand2_1
xp2 release_b2 release2 vdd vss lovage_inv_1
xh2 rdsel2 rdsel_b2 vc2 vdd vddc vss lovage_header
xc2 bl2 blb2 dl dlb release2 sel2 sel_b2 vdd vss lovage_column

* column 3
xsb3 csel3 sae_b sel_b3 vdd vss lovage_nand2_1
xs3 sel_b3 sel3 vdd vss lovage_inv_1
xrn3 rd csel3 rdsel_b3 vdd vss lovage_nand2_1
xr3 rdsel_b3 rdsel3 vdd vss lovage_inv_1
xpn3 pre_b csel3 release_b3 vdd vss lovage_nand2_1
xp3 release_b3 release3 vdd vss lovage_inv_1
xh3 rdsel3 rdsel_b3 vc3 vdd vddc vss lovage_header
xc3 bl3 blb3 dl dlb release3 sel3 sel_b3 vdd vss lovage_column

* data lines and amplifier
xw dl dlb din wen pre_b vdd vss lovage_writedrv
xsa dl dlb sae cal trim0 trim1 trim2 trim3 dout vdd vss lovage_senseamp
.ends
