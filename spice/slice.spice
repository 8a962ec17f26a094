* lovage bit slice
.subckt lovage_slice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddc vss

* column 0
xr0 rdc0 rdc_b0 vdd vss lovage_inv_1
xs0 sel_b0 sel0 vdd vss lovage_inv_1
xh0 rdc0 rdc_b0 vc0 vdd vddc vss lovage_header
xc0 bl0 blb0 dl dlb pre_b0 sel0 sel_b0 vdd vss lovage_column

* column 1
xr1 rdc1 rdc_b1 vdd vss lovage_inv_1
xs1 sel_b1 sel1 vdd vss lovage_inv_1
xh1 rdc1 rdc_b1 vc1 vdd vddc vss lovage_header
xc1 bl1 blb1 dl dlb pre_b1 sel1 sel_b1 vdd vss lovage_column

* column 2
xr2 rdc2 rdc_b2 vdd vss lovage_inv_1
xs2 sel_b2 sel2 vdd vss lovage_inv_1
xh2 rdc2 rdc_b2 vc2 vdd vddc vss lovage_header
xc2 bl2 blb2 dl dlb pre_b2 sel2 sel_b2 vdd vss lovage_column

* column 3
xr3 rdc3 rdc_b3 vdd vss lovage_inv_1
xs3 sel_b3 sel3 vdd vss lovage_inv_1
xh3 rdc3 rdc_b3 vc3 vdd vddc vss lovage_header
xc3 bl3 blb3 dl dlb pre_b3 sel3 sel_b3 vdd vss lovage_column

* data lines and amplifier
xw dl dlb din wen pre_b vdd vss lovage_writedrv
xsa dl dlb sae cal trim0 trim1 trim2 trim3 dout vdd vss lovage_senseamp
.ends
