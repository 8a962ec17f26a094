* lovage macro
.subckt lovage_macro clk ce we cal addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 trim0 trim1
+ trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 dout0 dout1 dout2 dout3 vdd vddc vss

* control and row decoder
xcontrol clk ce we cal addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b rdin0 rdin1 rdin2 rdin3 calq
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ cs0 cs1 cs2 cs3 pre_b wlen wen sae vdd vss lovage_control
xrowdec ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd vss lovage_rowdec

* array
* physical column 4b + c holds bit b of column address c, so cs<c> serves four columns
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ cs0 cs1 cs2 cs3 cs0 cs1 cs2 cs3 cs0 cs1 cs2 cs3 cs0 cs1 cs2 cs3
+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15
+ vdd vss lovage_array

* wire estimates
* control lines: each drawn slice carries them across its own width, so the extracted slice
* holds that wire; what is left is the estimated run from the control's drivers to the edge of
* slice 0, about 15 um of metal 2 at 0.12 fF/um
cw_rdc0 rdc0 vss 2f
cw_rdc1 rdc1 vss 2f
cw_rdc2 rdc2 vss 2f
cw_rdc3 rdc3 vss 2f
cw_pre_b0 pre_b0 vss 2f
cw_pre_b1 pre_b1 vss 2f
cw_pre_b2 pre_b2 vss 2f
cw_pre_b3 pre_b3 vss 2f
cw_sel_b0 sel_b0 vss 2f
cw_sel_b1 sel_b1 vss 2f
cw_sel_b2 sel_b2 vss 2f
cw_sel_b3 sel_b3 vss 2f
cw_pre_b pre_b vss 2f
cw_wen wen vss 2f
cw_sae sae vss 2f
cw_calq calq vss 2f
* column selects run from the control corner to the top of four array columns
cw_cs0 cs0 vss 8f
cw_cs1 cs1 vss 8f
cw_cs2 cs2 vss 8f
cw_cs3 cs3 vss 8f
* registered data runs to its own slice
cw_rdin0 rdin0 vss 3f
cw_rdin1 rdin1 vss 7f
cw_rdin2 rdin2 vss 11f
cw_rdin3 rdin3 vss 15f

* bit slices
xs0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ pre_b wen sae calq rdin0 trim0 trim1 trim2 trim3
+ dout0 vdd vddc vss lovage_slice
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vc4 vc5 vc6 vc7
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ pre_b wen sae calq rdin1 trim4 trim5 trim6 trim7
+ dout1 vdd vddc vss lovage_slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vc8 vc9 vc10 vc11
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ pre_b wen sae calq rdin2 trim8 trim9 trim10 trim11
+ dout2 vdd vddc vss lovage_slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vc12 vc13 vc14 vc15
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3
+ pre_b wen sae calq rdin3 trim12 trim13 trim14 trim15
+ dout3 vdd vddc vss lovage_slice
.ends
