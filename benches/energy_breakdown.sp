lovage macro, read energy by function

.include spice/gates.spice
.include spice/rowdec.spice
.include spice/control.spice
.include spice/array.spice

* bench drivers on their own supply, so the macro's supply current is the macro's alone
.subckt bench_drive in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends

* next stage of dout: a 4x inverter and 15 fF of wire
.subckt bench_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
cw in vss 15f
.ends

* KLU solves the macro's matrix about 1.5 times faster than the default solver; no bench here runs .noise
.option klu

* the macro with one supply for each function; the slice copy gives the column gating, headers,
* bitline precharge, write driver and sense amplifier their own
.subckt energy_slice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vc0 vc1 vc2 vc3 csel0 csel1 csel2 csel3
+ rd pre_b wen sae cal din trim0 trim1 trim2 trim3 dout vdd vddh vddb vddw vdda vddc vss
* the read mux opens with csel and closes as sae rises, so the latch's kickback stays off the bitlines
xsaeb sae sae_b vdd vss lovage_inv_1

* column 0
xsb0 csel0 sae_b sel_b0 vdd vss lovage_nand2_1
xs0 sel_b0 sel0 vdd vss lovage_inv_1
xrn0 rd csel0 rdsel_b0 vdd vss lovage_nand2_1
xr0 rdsel_b0 rdsel0 vdd vss lovage_inv_1
xpn0 pre_b csel0 release_b0 vdd vss lovage_nand2_1
xp0 release_b0 release0 vdd vss lovage_inv_1
xh0 rdsel0 rdsel_b0 vc0 vddh vddc vss lovage_header
xc0 bl0 blb0 dl dlb release0 sel0 sel_b0 vddb vss lovage_column

* column 1
xsb1 csel1 sae_b sel_b1 vdd vss lovage_nand2_1
xs1 sel_b1 sel1 vdd vss lovage_inv_1
xrn1 rd csel1 rdsel_b1 vdd vss lovage_nand2_1
xr1 rdsel_b1 rdsel1 vdd vss lovage_inv_1
xpn1 pre_b csel1 release_b1 vdd vss lovage_nand2_1
xp1 release_b1 release1 vdd vss lovage_inv_1
xh1 rdsel1 rdsel_b1 vc1 vddh vddc vss lovage_header
xc1 bl1 blb1 dl dlb release1 sel1 sel_b1 vddb vss lovage_column

* column 2
xsb2 csel2 sae_b sel_b2 vdd vss lovage_nand2_1
xs2 sel_b2 sel2 vdd vss lovage_inv_1
xrn2 rd csel2 rdsel_b2 vdd vss lovage_nand2_1
xr2 rdsel_b2 rdsel2 vdd vss lovage_inv_1
xpn2 pre_b csel2 release_b2 vdd vss lovage_nand2_1
xp2 release_b2 release2 vdd vss lovage_inv_1
xh2 rdsel2 rdsel_b2 vc2 vddh vddc vss lovage_header
xc2 bl2 blb2 dl dlb release2 sel2 sel_b2 vddb vss lovage_column

* column 3
xsb3 csel3 sae_b sel_b3 vdd vss lovage_nand2_1
xs3 sel_b3 sel3 vdd vss lovage_inv_1
xrn3 rd csel3 rdsel_b3 vdd vss lovage_nand2_1
xr3 rdsel_b3 rdsel3 vdd vss lovage_inv_1
xpn3 pre_b csel3 release_b3 vdd vss lovage_nand2_1
xp3 release_b3 release3 vdd vss lovage_inv_1
xh3 rdsel3 rdsel_b3 vc3 vddh vddc vss lovage_header
xc3 bl3 blb3 dl dlb release3 sel3 sel_b3 vddb vss lovage_column

* data lines
* wire estimate: 40 um of metal 2 across four pitches and down to the amplifier
cdl dl vss 6f
cdlb dlb vss 6f

xw dl dlb din wen pre_b vddw vss lovage_writedrv
xsa dl dlb sae cal trim0 trim1 trim2 trim3 dout vdda vss lovage_senseamp
.ends

.subckt energy_macro clk ce we cal addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 trim0 trim1
+ trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 dout0 dout1 dout2 dout3 vdd_control vdd_rowdec vdd_array vdd_slice vdd_header vdd_bitline vdd_write vdd_senseamp vddc vss

* control and row decoder
xcontrol clk ce we cal addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b rdin0 rdin1 rdin2 rdin3 calq csel0 csel1 csel2 csel3
+ cs0 cs1 cs2 cs3 pre_b wlen rd wen sae vdd_control vss lovage_control
xrowdec ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd_rowdec vss lovage_rowdec

* array
* physical column 4b + c holds bit b of column address c, so cs<c> serves four columns
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ cs0 cs1 cs2 cs3 cs0 cs1 cs2 cs3 cs0 cs1 cs2 cs3 cs0 cs1 cs2 cs3
+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15
+ vdd_array vss lovage_array

* wire estimates
* control lines run across the four slices (about 75 um of metal 2 at 0.12 fF/um)
cw_csel0 csel0 vss 9f
cw_csel1 csel1 vss 9f
cw_csel2 csel2 vss 9f
cw_csel3 csel3 vss 9f
cw_rd rd vss 9f
cw_pre_b pre_b vss 9f
cw_wen wen vss 9f
cw_sae sae vss 9f
cw_calq calq vss 9f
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
+ csel0 csel1 csel2 csel3 rd pre_b wen sae calq rdin0 trim0 trim1 trim2 trim3
+ dout0 vdd_slice vdd_header vdd_bitline vdd_write vdd_senseamp vddc vss energy_slice
xs1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 vc4 vc5 vc6 vc7
+ csel0 csel1 csel2 csel3 rd pre_b wen sae calq rdin1 trim4 trim5 trim6 trim7
+ dout1 vdd_slice vdd_header vdd_bitline vdd_write vdd_senseamp vddc vss energy_slice
xs2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 vc8 vc9 vc10 vc11
+ csel0 csel1 csel2 csel3 rd pre_b wen sae calq rdin2 trim8 trim9 trim10 trim11
+ dout2 vdd_slice vdd_header vdd_bitline vdd_write vdd_senseamp vddc vss energy_slice
xs3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 vc12 vc13 vc14 vc15
+ csel0 csel1 csel2 csel3 rd pre_b wen sae calq rdin3 trim12 trim13 trim14 trim15
+ dout3 vdd_slice vdd_header vdd_bitline vdd_write vdd_senseamp vddc vss energy_slice
.ends

vdd_control vdd_control 0 {vdd}
vdd_rowdec vdd_rowdec 0 {vdd}
vdd_array vdd_array 0 {vdd}
vdd_slice vdd_slice 0 {vdd}
vdd_header vdd_header 0 {vdd}
vdd_bitline vdd_bitline 0 {vdd}
vdd_write vdd_write 0 {vdd}
vdd_senseamp vdd_senseamp 0 {vdd}
vddc vddc 0 {vddc}
vbench vbench 0 {vdd}


vclk clk_src 0 pwl(0.000n 0 9.960n 0 10.040n {vdd} 14.960n {vdd} 15.040n 0 19.960n 0 20.040n {vdd} 24.960n {vdd} 25.040n 0 29.960n 0 30.040n {vdd} 34.960n {vdd} 35.040n 0 39.960n 0 40.040n {vdd} 44.960n {vdd} 45.040n 0 49.960n 0 50.040n {vdd} 54.960n {vdd} 55.040n 0 59.960n 0 60.040n {vdd} 64.960n {vdd} 65.040n 0 69.960n 0 70.040n {vdd} 74.960n {vdd} 75.040n 0 79.960n 0 80.040n {vdd} 84.960n {vdd} 85.040n 0 89.960n 0 90.040n {vdd} 94.960n {vdd} 95.040n 0 99.960n 0 100.040n {vdd} 104.960n {vdd} 105.040n 0 109.960n 0 110.040n {vdd} 114.960n {vdd} 115.040n 0 119.960n 0 120.040n {vdd} 124.960n {vdd} 125.040n 0 129.960n 0 130.040n {vdd} 134.960n {vdd} 135.040n 0 139.960n 0 140.040n {vdd} 144.960n {vdd} 145.040n 0 149.960n 0 150.040n {vdd} 154.960n {vdd} 155.040n 0 159.960n 0 160.040n {vdd} 164.960n {vdd} 165.040n 0 169.960n 0 170.040n {vdd} 174.960n {vdd} 175.040n 0 179.960n 0 180.040n {vdd} 184.960n {vdd} 185.040n 0)
xdclk clk_src clk vbench 0 bench_drive
vce ce_src 0 pwl(0.000n {vdd} 161.000n {vdd} 161.080n 0)
xdce ce_src ce vbench 0 bench_drive
vwe we_src 0 pwl(0.000n {vdd} 41.000n {vdd} 41.080n 0 81.000n 0 81.080n {vdd} 121.000n {vdd} 121.080n 0 161.000n 0 161.080n 0)
xdwe we_src we vbench 0 bench_drive
vcal cal_src 0 pwl(0.000n 0 161.000n 0 161.080n 0)
xdcal cal_src cal vbench 0 bench_drive
vaddr0 addr0_src 0 pwl(0.000n 0 11.000n 0 11.080n {vdd} 21.000n {vdd} 21.080n 0 31.000n 0 31.080n {vdd} 41.000n {vdd} 41.080n 0 51.000n 0 51.080n {vdd} 61.000n {vdd} 61.080n 0 71.000n 0 71.080n {vdd} 81.000n {vdd} 81.080n 0 91.000n 0 91.080n {vdd} 101.000n {vdd} 101.080n 0 111.000n 0 111.080n {vdd} 121.000n {vdd} 121.080n 0 131.000n 0 131.080n {vdd} 141.000n {vdd} 141.080n 0 151.000n 0 151.080n {vdd} 161.000n {vdd} 161.080n 0)
xdaddr0 addr0_src addr0 vbench 0 bench_drive
vaddr1 addr1_src 0 pwl(0.000n 0 21.000n 0 21.080n {vdd} 41.000n {vdd} 41.080n 0 61.000n 0 61.080n {vdd} 81.000n {vdd} 81.080n 0 101.000n 0 101.080n {vdd} 121.000n {vdd} 121.080n 0 141.000n 0 141.080n {vdd} 161.000n {vdd} 161.080n 0)
xdaddr1 addr1_src addr1 vbench 0 bench_drive
vaddr2 addr2_src 0 pwl(0.000n {vdd} 161.000n {vdd} 161.080n 0)
xdaddr2 addr2_src addr2 vbench 0 bench_drive
vaddr3 addr3_src 0 pwl(0.000n {vdd} 161.000n {vdd} 161.080n 0)
xdaddr3 addr3_src addr3 vbench 0 bench_drive
vaddr4 addr4_src 0 pwl(0.000n {vdd} 161.000n {vdd} 161.080n 0)
xdaddr4 addr4_src addr4 vbench 0 bench_drive
vaddr5 addr5_src 0 pwl(0.000n {vdd} 161.000n {vdd} 161.080n 0)
xdaddr5 addr5_src addr5 vbench 0 bench_drive
vdin0 din0_src 0 pwl(0.000n {vdd} 11.000n {vdd} 11.080n 0 21.000n 0 21.080n {vdd} 31.000n {vdd} 31.080n 0 91.000n 0 91.080n {vdd} 101.000n {vdd} 101.080n 0 111.000n 0 111.080n {vdd} 121.000n {vdd} 121.080n 0 161.000n 0 161.080n 0)
xddin0 din0_src din0 vbench 0 bench_drive
vdin1 din1_src 0 pwl(0.000n {vdd} 11.000n {vdd} 11.080n 0 21.000n 0 21.080n {vdd} 31.000n {vdd} 31.080n 0 91.000n 0 91.080n {vdd} 101.000n {vdd} 101.080n 0 111.000n 0 111.080n {vdd} 121.000n {vdd} 121.080n 0 161.000n 0 161.080n 0)
xddin1 din1_src din1 vbench 0 bench_drive
vdin2 din2_src 0 pwl(0.000n {vdd} 11.000n {vdd} 11.080n 0 21.000n 0 21.080n {vdd} 31.000n {vdd} 31.080n 0 91.000n 0 91.080n {vdd} 101.000n {vdd} 101.080n 0 111.000n 0 111.080n {vdd} 121.000n {vdd} 121.080n 0 161.000n 0 161.080n 0)
xddin2 din2_src din2 vbench 0 bench_drive
vdin3 din3_src 0 pwl(0.000n {vdd} 11.000n {vdd} 11.080n 0 21.000n 0 21.080n {vdd} 31.000n {vdd} 31.080n 0 91.000n 0 91.080n {vdd} 101.000n {vdd} 101.080n 0 111.000n 0 111.080n {vdd} 121.000n {vdd} 121.080n 0 161.000n 0 161.080n 0)
xddin3 din3_src din3 vbench 0 bench_drive

* static trim codes through the pad resistance
rtrim0 trim0 trim0_src 1k
vtrim0 trim0_src 0 0
rtrim1 trim1 trim1_src 1k
vtrim1 trim1_src 0 0
rtrim2 trim2 trim2_src 1k
vtrim2 trim2_src 0 0
rtrim3 trim3 trim3_src 1k
vtrim3 trim3_src 0 {vdd}
rtrim4 trim4 trim4_src 1k
vtrim4 trim4_src 0 0
rtrim5 trim5 trim5_src 1k
vtrim5 trim5_src 0 0
rtrim6 trim6 trim6_src 1k
vtrim6 trim6_src 0 0
rtrim7 trim7 trim7_src 1k
vtrim7 trim7_src 0 {vdd}
rtrim8 trim8 trim8_src 1k
vtrim8 trim8_src 0 0
rtrim9 trim9 trim9_src 1k
vtrim9 trim9_src 0 0
rtrim10 trim10 trim10_src 1k
vtrim10 trim10_src 0 0
rtrim11 trim11 trim11_src 1k
vtrim11 trim11_src 0 {vdd}
rtrim12 trim12 trim12_src 1k
vtrim12 trim12_src 0 0
rtrim13 trim13 trim13_src 1k
vtrim13 trim13_src 0 0
rtrim14 trim14 trim14_src 1k
vtrim14 trim14_src 0 0
rtrim15 trim15 trim15_src 1k
vtrim15 trim15_src 0 {vdd}

xm clk ce we cal addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 dout0 dout1 dout2 dout3
+ vdd_control vdd_rowdec vdd_array vdd_slice vdd_header vdd_bitline vdd_write vdd_senseamp vddc 0 energy_macro
xl0 dout0 vbench 0 bench_load
xl1 dout1 vbench 0 bench_load
xl2 dout2 vbench 0 bench_load
xl3 dout3 vbench 0 bench_load

.ic v(xm.xarray.xr0c0.q)=0
.ic v(xm.xarray.xr0c0.qb)={vddc}
.ic v(xm.xarray.xr0c1.q)={vddc}
.ic v(xm.xarray.xr0c1.qb)=0
.ic v(xm.xarray.xr0c2.q)=0
.ic v(xm.xarray.xr0c2.qb)={vddc}
.ic v(xm.xarray.xr0c3.q)={vddc}
.ic v(xm.xarray.xr0c3.qb)=0
.ic v(xm.xarray.xr0c4.q)=0
.ic v(xm.xarray.xr0c4.qb)={vddc}
.ic v(xm.xarray.xr0c5.q)={vddc}
.ic v(xm.xarray.xr0c5.qb)=0
.ic v(xm.xarray.xr0c6.q)=0
.ic v(xm.xarray.xr0c6.qb)={vddc}
.ic v(xm.xarray.xr0c7.q)={vddc}
.ic v(xm.xarray.xr0c7.qb)=0
.ic v(xm.xarray.xr0c8.q)=0
.ic v(xm.xarray.xr0c8.qb)={vddc}
.ic v(xm.xarray.xr0c9.q)={vddc}
.ic v(xm.xarray.xr0c9.qb)=0
.ic v(xm.xarray.xr0c10.q)=0
.ic v(xm.xarray.xr0c10.qb)={vddc}
.ic v(xm.xarray.xr0c11.q)={vddc}
.ic v(xm.xarray.xr0c11.qb)=0
.ic v(xm.xarray.xr0c12.q)=0
.ic v(xm.xarray.xr0c12.qb)={vddc}
.ic v(xm.xarray.xr0c13.q)={vddc}
.ic v(xm.xarray.xr0c13.qb)=0
.ic v(xm.xarray.xr0c14.q)=0
.ic v(xm.xarray.xr0c14.qb)={vddc}
.ic v(xm.xarray.xr0c15.q)={vddc}
.ic v(xm.xarray.xr0c15.qb)=0
.ic v(xm.xarray.xr1c0.q)={vddc}
.ic v(xm.xarray.xr1c0.qb)=0
.ic v(xm.xarray.xr1c1.q)=0
.ic v(xm.xarray.xr1c1.qb)={vddc}
.ic v(xm.xarray.xr1c2.q)={vddc}
.ic v(xm.xarray.xr1c2.qb)=0
.ic v(xm.xarray.xr1c3.q)=0
.ic v(xm.xarray.xr1c3.qb)={vddc}
.ic v(xm.xarray.xr1c4.q)={vddc}
.ic v(xm.xarray.xr1c4.qb)=0
.ic v(xm.xarray.xr1c5.q)=0
.ic v(xm.xarray.xr1c5.qb)={vddc}
.ic v(xm.xarray.xr1c6.q)={vddc}
.ic v(xm.xarray.xr1c6.qb)=0
.ic v(xm.xarray.xr1c7.q)=0
.ic v(xm.xarray.xr1c7.qb)={vddc}
.ic v(xm.xarray.xr1c8.q)={vddc}
.ic v(xm.xarray.xr1c8.qb)=0
.ic v(xm.xarray.xr1c9.q)=0
.ic v(xm.xarray.xr1c9.qb)={vddc}
.ic v(xm.xarray.xr1c10.q)={vddc}
.ic v(xm.xarray.xr1c10.qb)=0
.ic v(xm.xarray.xr1c11.q)=0
.ic v(xm.xarray.xr1c11.qb)={vddc}
.ic v(xm.xarray.xr1c12.q)={vddc}
.ic v(xm.xarray.xr1c12.qb)=0
.ic v(xm.xarray.xr1c13.q)=0
.ic v(xm.xarray.xr1c13.qb)={vddc}
.ic v(xm.xarray.xr1c14.q)={vddc}
.ic v(xm.xarray.xr1c14.qb)=0
.ic v(xm.xarray.xr1c15.q)=0
.ic v(xm.xarray.xr1c15.qb)={vddc}
.ic v(xm.xarray.xr2c0.q)=0
.ic v(xm.xarray.xr2c0.qb)={vddc}
.ic v(xm.xarray.xr2c1.q)={vddc}
.ic v(xm.xarray.xr2c1.qb)=0
.ic v(xm.xarray.xr2c2.q)=0
.ic v(xm.xarray.xr2c2.qb)={vddc}
.ic v(xm.xarray.xr2c3.q)={vddc}
.ic v(xm.xarray.xr2c3.qb)=0
.ic v(xm.xarray.xr2c4.q)=0
.ic v(xm.xarray.xr2c4.qb)={vddc}
.ic v(xm.xarray.xr2c5.q)={vddc}
.ic v(xm.xarray.xr2c5.qb)=0
.ic v(xm.xarray.xr2c6.q)=0
.ic v(xm.xarray.xr2c6.qb)={vddc}
.ic v(xm.xarray.xr2c7.q)={vddc}
.ic v(xm.xarray.xr2c7.qb)=0
.ic v(xm.xarray.xr2c8.q)=0
.ic v(xm.xarray.xr2c8.qb)={vddc}
.ic v(xm.xarray.xr2c9.q)={vddc}
.ic v(xm.xarray.xr2c9.qb)=0
.ic v(xm.xarray.xr2c10.q)=0
.ic v(xm.xarray.xr2c10.qb)={vddc}
.ic v(xm.xarray.xr2c11.q)={vddc}
.ic v(xm.xarray.xr2c11.qb)=0
.ic v(xm.xarray.xr2c12.q)=0
.ic v(xm.xarray.xr2c12.qb)={vddc}
.ic v(xm.xarray.xr2c13.q)={vddc}
.ic v(xm.xarray.xr2c13.qb)=0
.ic v(xm.xarray.xr2c14.q)=0
.ic v(xm.xarray.xr2c14.qb)={vddc}
.ic v(xm.xarray.xr2c15.q)={vddc}
.ic v(xm.xarray.xr2c15.qb)=0
.ic v(xm.xarray.xr3c0.q)={vddc}
.ic v(xm.xarray.xr3c0.qb)=0
.ic v(xm.xarray.xr3c1.q)=0
.ic v(xm.xarray.xr3c1.qb)={vddc}
.ic v(xm.xarray.xr3c2.q)={vddc}
.ic v(xm.xarray.xr3c2.qb)=0
.ic v(xm.xarray.xr3c3.q)=0
.ic v(xm.xarray.xr3c3.qb)={vddc}
.ic v(xm.xarray.xr3c4.q)={vddc}
.ic v(xm.xarray.xr3c4.qb)=0
.ic v(xm.xarray.xr3c5.q)=0
.ic v(xm.xarray.xr3c5.qb)={vddc}
.ic v(xm.xarray.xr3c6.q)={vddc}
.ic v(xm.xarray.xr3c6.qb)=0
.ic v(xm.xarray.xr3c7.q)=0
.ic v(xm.xarray.xr3c7.qb)={vddc}
.ic v(xm.xarray.xr3c8.q)={vddc}
.ic v(xm.xarray.xr3c8.qb)=0
.ic v(xm.xarray.xr3c9.q)=0
.ic v(xm.xarray.xr3c9.qb)={vddc}
.ic v(xm.xarray.xr3c10.q)={vddc}
.ic v(xm.xarray.xr3c10.qb)=0
.ic v(xm.xarray.xr3c11.q)=0
.ic v(xm.xarray.xr3c11.qb)={vddc}
.ic v(xm.xarray.xr3c12.q)={vddc}
.ic v(xm.xarray.xr3c12.qb)=0
.ic v(xm.xarray.xr3c13.q)=0
.ic v(xm.xarray.xr3c13.qb)={vddc}
.ic v(xm.xarray.xr3c14.q)={vddc}
.ic v(xm.xarray.xr3c14.qb)=0
.ic v(xm.xarray.xr3c15.q)=0
.ic v(xm.xarray.xr3c15.qb)={vddc}
.ic v(xm.xarray.xr4c0.q)=0
.ic v(xm.xarray.xr4c0.qb)={vddc}
.ic v(xm.xarray.xr4c1.q)={vddc}
.ic v(xm.xarray.xr4c1.qb)=0
.ic v(xm.xarray.xr4c2.q)=0
.ic v(xm.xarray.xr4c2.qb)={vddc}
.ic v(xm.xarray.xr4c3.q)={vddc}
.ic v(xm.xarray.xr4c3.qb)=0
.ic v(xm.xarray.xr4c4.q)=0
.ic v(xm.xarray.xr4c4.qb)={vddc}
.ic v(xm.xarray.xr4c5.q)={vddc}
.ic v(xm.xarray.xr4c5.qb)=0
.ic v(xm.xarray.xr4c6.q)=0
.ic v(xm.xarray.xr4c6.qb)={vddc}
.ic v(xm.xarray.xr4c7.q)={vddc}
.ic v(xm.xarray.xr4c7.qb)=0
.ic v(xm.xarray.xr4c8.q)=0
.ic v(xm.xarray.xr4c8.qb)={vddc}
.ic v(xm.xarray.xr4c9.q)={vddc}
.ic v(xm.xarray.xr4c9.qb)=0
.ic v(xm.xarray.xr4c10.q)=0
.ic v(xm.xarray.xr4c10.qb)={vddc}
.ic v(xm.xarray.xr4c11.q)={vddc}
.ic v(xm.xarray.xr4c11.qb)=0
.ic v(xm.xarray.xr4c12.q)=0
.ic v(xm.xarray.xr4c12.qb)={vddc}
.ic v(xm.xarray.xr4c13.q)={vddc}
.ic v(xm.xarray.xr4c13.qb)=0
.ic v(xm.xarray.xr4c14.q)=0
.ic v(xm.xarray.xr4c14.qb)={vddc}
.ic v(xm.xarray.xr4c15.q)={vddc}
.ic v(xm.xarray.xr4c15.qb)=0
.ic v(xm.xarray.xr5c0.q)={vddc}
.ic v(xm.xarray.xr5c0.qb)=0
.ic v(xm.xarray.xr5c1.q)=0
.ic v(xm.xarray.xr5c1.qb)={vddc}
.ic v(xm.xarray.xr5c2.q)={vddc}
.ic v(xm.xarray.xr5c2.qb)=0
.ic v(xm.xarray.xr5c3.q)=0
.ic v(xm.xarray.xr5c3.qb)={vddc}
.ic v(xm.xarray.xr5c4.q)={vddc}
.ic v(xm.xarray.xr5c4.qb)=0
.ic v(xm.xarray.xr5c5.q)=0
.ic v(xm.xarray.xr5c5.qb)={vddc}
.ic v(xm.xarray.xr5c6.q)={vddc}
.ic v(xm.xarray.xr5c6.qb)=0
.ic v(xm.xarray.xr5c7.q)=0
.ic v(xm.xarray.xr5c7.qb)={vddc}
.ic v(xm.xarray.xr5c8.q)={vddc}
.ic v(xm.xarray.xr5c8.qb)=0
.ic v(xm.xarray.xr5c9.q)=0
.ic v(xm.xarray.xr5c9.qb)={vddc}
.ic v(xm.xarray.xr5c10.q)={vddc}
.ic v(xm.xarray.xr5c10.qb)=0
.ic v(xm.xarray.xr5c11.q)=0
.ic v(xm.xarray.xr5c11.qb)={vddc}
.ic v(xm.xarray.xr5c12.q)={vddc}
.ic v(xm.xarray.xr5c12.qb)=0
.ic v(xm.xarray.xr5c13.q)=0
.ic v(xm.xarray.xr5c13.qb)={vddc}
.ic v(xm.xarray.xr5c14.q)={vddc}
.ic v(xm.xarray.xr5c14.qb)=0
.ic v(xm.xarray.xr5c15.q)=0
.ic v(xm.xarray.xr5c15.qb)={vddc}
.ic v(xm.xarray.xr6c0.q)=0
.ic v(xm.xarray.xr6c0.qb)={vddc}
.ic v(xm.xarray.xr6c1.q)={vddc}
.ic v(xm.xarray.xr6c1.qb)=0
.ic v(xm.xarray.xr6c2.q)=0
.ic v(xm.xarray.xr6c2.qb)={vddc}
.ic v(xm.xarray.xr6c3.q)={vddc}
.ic v(xm.xarray.xr6c3.qb)=0
.ic v(xm.xarray.xr6c4.q)=0
.ic v(xm.xarray.xr6c4.qb)={vddc}
.ic v(xm.xarray.xr6c5.q)={vddc}
.ic v(xm.xarray.xr6c5.qb)=0
.ic v(xm.xarray.xr6c6.q)=0
.ic v(xm.xarray.xr6c6.qb)={vddc}
.ic v(xm.xarray.xr6c7.q)={vddc}
.ic v(xm.xarray.xr6c7.qb)=0
.ic v(xm.xarray.xr6c8.q)=0
.ic v(xm.xarray.xr6c8.qb)={vddc}
.ic v(xm.xarray.xr6c9.q)={vddc}
.ic v(xm.xarray.xr6c9.qb)=0
.ic v(xm.xarray.xr6c10.q)=0
.ic v(xm.xarray.xr6c10.qb)={vddc}
.ic v(xm.xarray.xr6c11.q)={vddc}
.ic v(xm.xarray.xr6c11.qb)=0
.ic v(xm.xarray.xr6c12.q)=0
.ic v(xm.xarray.xr6c12.qb)={vddc}
.ic v(xm.xarray.xr6c13.q)={vddc}
.ic v(xm.xarray.xr6c13.qb)=0
.ic v(xm.xarray.xr6c14.q)=0
.ic v(xm.xarray.xr6c14.qb)={vddc}
.ic v(xm.xarray.xr6c15.q)={vddc}
.ic v(xm.xarray.xr6c15.qb)=0
.ic v(xm.xarray.xr7c0.q)={vddc}
.ic v(xm.xarray.xr7c0.qb)=0
.ic v(xm.xarray.xr7c1.q)=0
.ic v(xm.xarray.xr7c1.qb)={vddc}
.ic v(xm.xarray.xr7c2.q)={vddc}
.ic v(xm.xarray.xr7c2.qb)=0
.ic v(xm.xarray.xr7c3.q)=0
.ic v(xm.xarray.xr7c3.qb)={vddc}
.ic v(xm.xarray.xr7c4.q)={vddc}
.ic v(xm.xarray.xr7c4.qb)=0
.ic v(xm.xarray.xr7c5.q)=0
.ic v(xm.xarray.xr7c5.qb)={vddc}
.ic v(xm.xarray.xr7c6.q)={vddc}
.ic v(xm.xarray.xr7c6.qb)=0
.ic v(xm.xarray.xr7c7.q)=0
.ic v(xm.xarray.xr7c7.qb)={vddc}
.ic v(xm.xarray.xr7c8.q)={vddc}
.ic v(xm.xarray.xr7c8.qb)=0
.ic v(xm.xarray.xr7c9.q)=0
.ic v(xm.xarray.xr7c9.qb)={vddc}
.ic v(xm.xarray.xr7c10.q)={vddc}
.ic v(xm.xarray.xr7c10.qb)=0
.ic v(xm.xarray.xr7c11.q)=0
.ic v(xm.xarray.xr7c11.qb)={vddc}
.ic v(xm.xarray.xr7c12.q)={vddc}
.ic v(xm.xarray.xr7c12.qb)=0
.ic v(xm.xarray.xr7c13.q)=0
.ic v(xm.xarray.xr7c13.qb)={vddc}
.ic v(xm.xarray.xr7c14.q)={vddc}
.ic v(xm.xarray.xr7c14.qb)=0
.ic v(xm.xarray.xr7c15.q)=0
.ic v(xm.xarray.xr7c15.qb)={vddc}
.ic v(xm.xarray.xr8c0.q)=0
.ic v(xm.xarray.xr8c0.qb)={vddc}
.ic v(xm.xarray.xr8c1.q)={vddc}
.ic v(xm.xarray.xr8c1.qb)=0
.ic v(xm.xarray.xr8c2.q)=0
.ic v(xm.xarray.xr8c2.qb)={vddc}
.ic v(xm.xarray.xr8c3.q)={vddc}
.ic v(xm.xarray.xr8c3.qb)=0
.ic v(xm.xarray.xr8c4.q)=0
.ic v(xm.xarray.xr8c4.qb)={vddc}
.ic v(xm.xarray.xr8c5.q)={vddc}
.ic v(xm.xarray.xr8c5.qb)=0
.ic v(xm.xarray.xr8c6.q)=0
.ic v(xm.xarray.xr8c6.qb)={vddc}
.ic v(xm.xarray.xr8c7.q)={vddc}
.ic v(xm.xarray.xr8c7.qb)=0
.ic v(xm.xarray.xr8c8.q)=0
.ic v(xm.xarray.xr8c8.qb)={vddc}
.ic v(xm.xarray.xr8c9.q)={vddc}
.ic v(xm.xarray.xr8c9.qb)=0
.ic v(xm.xarray.xr8c10.q)=0
.ic v(xm.xarray.xr8c10.qb)={vddc}
.ic v(xm.xarray.xr8c11.q)={vddc}
.ic v(xm.xarray.xr8c11.qb)=0
.ic v(xm.xarray.xr8c12.q)=0
.ic v(xm.xarray.xr8c12.qb)={vddc}
.ic v(xm.xarray.xr8c13.q)={vddc}
.ic v(xm.xarray.xr8c13.qb)=0
.ic v(xm.xarray.xr8c14.q)=0
.ic v(xm.xarray.xr8c14.qb)={vddc}
.ic v(xm.xarray.xr8c15.q)={vddc}
.ic v(xm.xarray.xr8c15.qb)=0
.ic v(xm.xarray.xr9c0.q)={vddc}
.ic v(xm.xarray.xr9c0.qb)=0
.ic v(xm.xarray.xr9c1.q)=0
.ic v(xm.xarray.xr9c1.qb)={vddc}
.ic v(xm.xarray.xr9c2.q)={vddc}
.ic v(xm.xarray.xr9c2.qb)=0
.ic v(xm.xarray.xr9c3.q)=0
.ic v(xm.xarray.xr9c3.qb)={vddc}
.ic v(xm.xarray.xr9c4.q)={vddc}
.ic v(xm.xarray.xr9c4.qb)=0
.ic v(xm.xarray.xr9c5.q)=0
.ic v(xm.xarray.xr9c5.qb)={vddc}
.ic v(xm.xarray.xr9c6.q)={vddc}
.ic v(xm.xarray.xr9c6.qb)=0
.ic v(xm.xarray.xr9c7.q)=0
.ic v(xm.xarray.xr9c7.qb)={vddc}
.ic v(xm.xarray.xr9c8.q)={vddc}
.ic v(xm.xarray.xr9c8.qb)=0
.ic v(xm.xarray.xr9c9.q)=0
.ic v(xm.xarray.xr9c9.qb)={vddc}
.ic v(xm.xarray.xr9c10.q)={vddc}
.ic v(xm.xarray.xr9c10.qb)=0
.ic v(xm.xarray.xr9c11.q)=0
.ic v(xm.xarray.xr9c11.qb)={vddc}
.ic v(xm.xarray.xr9c12.q)={vddc}
.ic v(xm.xarray.xr9c12.qb)=0
.ic v(xm.xarray.xr9c13.q)=0
.ic v(xm.xarray.xr9c13.qb)={vddc}
.ic v(xm.xarray.xr9c14.q)={vddc}
.ic v(xm.xarray.xr9c14.qb)=0
.ic v(xm.xarray.xr9c15.q)=0
.ic v(xm.xarray.xr9c15.qb)={vddc}
.ic v(xm.xarray.xr10c0.q)=0
.ic v(xm.xarray.xr10c0.qb)={vddc}
.ic v(xm.xarray.xr10c1.q)={vddc}
.ic v(xm.xarray.xr10c1.qb)=0
.ic v(xm.xarray.xr10c2.q)=0
.ic v(xm.xarray.xr10c2.qb)={vddc}
.ic v(xm.xarray.xr10c3.q)={vddc}
.ic v(xm.xarray.xr10c3.qb)=0
.ic v(xm.xarray.xr10c4.q)=0
.ic v(xm.xarray.xr10c4.qb)={vddc}
.ic v(xm.xarray.xr10c5.q)={vddc}
.ic v(xm.xarray.xr10c5.qb)=0
.ic v(xm.xarray.xr10c6.q)=0
.ic v(xm.xarray.xr10c6.qb)={vddc}
.ic v(xm.xarray.xr10c7.q)={vddc}
.ic v(xm.xarray.xr10c7.qb)=0
.ic v(xm.xarray.xr10c8.q)=0
.ic v(xm.xarray.xr10c8.qb)={vddc}
.ic v(xm.xarray.xr10c9.q)={vddc}
.ic v(xm.xarray.xr10c9.qb)=0
.ic v(xm.xarray.xr10c10.q)=0
.ic v(xm.xarray.xr10c10.qb)={vddc}
.ic v(xm.xarray.xr10c11.q)={vddc}
.ic v(xm.xarray.xr10c11.qb)=0
.ic v(xm.xarray.xr10c12.q)=0
.ic v(xm.xarray.xr10c12.qb)={vddc}
.ic v(xm.xarray.xr10c13.q)={vddc}
.ic v(xm.xarray.xr10c13.qb)=0
.ic v(xm.xarray.xr10c14.q)=0
.ic v(xm.xarray.xr10c14.qb)={vddc}
.ic v(xm.xarray.xr10c15.q)={vddc}
.ic v(xm.xarray.xr10c15.qb)=0
.ic v(xm.xarray.xr11c0.q)={vddc}
.ic v(xm.xarray.xr11c0.qb)=0
.ic v(xm.xarray.xr11c1.q)=0
.ic v(xm.xarray.xr11c1.qb)={vddc}
.ic v(xm.xarray.xr11c2.q)={vddc}
.ic v(xm.xarray.xr11c2.qb)=0
.ic v(xm.xarray.xr11c3.q)=0
.ic v(xm.xarray.xr11c3.qb)={vddc}
.ic v(xm.xarray.xr11c4.q)={vddc}
.ic v(xm.xarray.xr11c4.qb)=0
.ic v(xm.xarray.xr11c5.q)=0
.ic v(xm.xarray.xr11c5.qb)={vddc}
.ic v(xm.xarray.xr11c6.q)={vddc}
.ic v(xm.xarray.xr11c6.qb)=0
.ic v(xm.xarray.xr11c7.q)=0
.ic v(xm.xarray.xr11c7.qb)={vddc}
.ic v(xm.xarray.xr11c8.q)={vddc}
.ic v(xm.xarray.xr11c8.qb)=0
.ic v(xm.xarray.xr11c9.q)=0
.ic v(xm.xarray.xr11c9.qb)={vddc}
.ic v(xm.xarray.xr11c10.q)={vddc}
.ic v(xm.xarray.xr11c10.qb)=0
.ic v(xm.xarray.xr11c11.q)=0
.ic v(xm.xarray.xr11c11.qb)={vddc}
.ic v(xm.xarray.xr11c12.q)={vddc}
.ic v(xm.xarray.xr11c12.qb)=0
.ic v(xm.xarray.xr11c13.q)=0
.ic v(xm.xarray.xr11c13.qb)={vddc}
.ic v(xm.xarray.xr11c14.q)={vddc}
.ic v(xm.xarray.xr11c14.qb)=0
.ic v(xm.xarray.xr11c15.q)=0
.ic v(xm.xarray.xr11c15.qb)={vddc}
.ic v(xm.xarray.xr12c0.q)=0
.ic v(xm.xarray.xr12c0.qb)={vddc}
.ic v(xm.xarray.xr12c1.q)={vddc}
.ic v(xm.xarray.xr12c1.qb)=0
.ic v(xm.xarray.xr12c2.q)=0
.ic v(xm.xarray.xr12c2.qb)={vddc}
.ic v(xm.xarray.xr12c3.q)={vddc}
.ic v(xm.xarray.xr12c3.qb)=0
.ic v(xm.xarray.xr12c4.q)=0
.ic v(xm.xarray.xr12c4.qb)={vddc}
.ic v(xm.xarray.xr12c5.q)={vddc}
.ic v(xm.xarray.xr12c5.qb)=0
.ic v(xm.xarray.xr12c6.q)=0
.ic v(xm.xarray.xr12c6.qb)={vddc}
.ic v(xm.xarray.xr12c7.q)={vddc}
.ic v(xm.xarray.xr12c7.qb)=0
.ic v(xm.xarray.xr12c8.q)=0
.ic v(xm.xarray.xr12c8.qb)={vddc}
.ic v(xm.xarray.xr12c9.q)={vddc}
.ic v(xm.xarray.xr12c9.qb)=0
.ic v(xm.xarray.xr12c10.q)=0
.ic v(xm.xarray.xr12c10.qb)={vddc}
.ic v(xm.xarray.xr12c11.q)={vddc}
.ic v(xm.xarray.xr12c11.qb)=0
.ic v(xm.xarray.xr12c12.q)=0
.ic v(xm.xarray.xr12c12.qb)={vddc}
.ic v(xm.xarray.xr12c13.q)={vddc}
.ic v(xm.xarray.xr12c13.qb)=0
.ic v(xm.xarray.xr12c14.q)=0
.ic v(xm.xarray.xr12c14.qb)={vddc}
.ic v(xm.xarray.xr12c15.q)={vddc}
.ic v(xm.xarray.xr12c15.qb)=0
.ic v(xm.xarray.xr13c0.q)={vddc}
.ic v(xm.xarray.xr13c0.qb)=0
.ic v(xm.xarray.xr13c1.q)=0
.ic v(xm.xarray.xr13c1.qb)={vddc}
.ic v(xm.xarray.xr13c2.q)={vddc}
.ic v(xm.xarray.xr13c2.qb)=0
.ic v(xm.xarray.xr13c3.q)=0
.ic v(xm.xarray.xr13c3.qb)={vddc}
.ic v(xm.xarray.xr13c4.q)={vddc}
.ic v(xm.xarray.xr13c4.qb)=0
.ic v(xm.xarray.xr13c5.q)=0
.ic v(xm.xarray.xr13c5.qb)={vddc}
.ic v(xm.xarray.xr13c6.q)={vddc}
.ic v(xm.xarray.xr13c6.qb)=0
.ic v(xm.xarray.xr13c7.q)=0
.ic v(xm.xarray.xr13c7.qb)={vddc}
.ic v(xm.xarray.xr13c8.q)={vddc}
.ic v(xm.xarray.xr13c8.qb)=0
.ic v(xm.xarray.xr13c9.q)=0
.ic v(xm.xarray.xr13c9.qb)={vddc}
.ic v(xm.xarray.xr13c10.q)={vddc}
.ic v(xm.xarray.xr13c10.qb)=0
.ic v(xm.xarray.xr13c11.q)=0
.ic v(xm.xarray.xr13c11.qb)={vddc}
.ic v(xm.xarray.xr13c12.q)={vddc}
.ic v(xm.xarray.xr13c12.qb)=0
.ic v(xm.xarray.xr13c13.q)=0
.ic v(xm.xarray.xr13c13.qb)={vddc}
.ic v(xm.xarray.xr13c14.q)={vddc}
.ic v(xm.xarray.xr13c14.qb)=0
.ic v(xm.xarray.xr13c15.q)=0
.ic v(xm.xarray.xr13c15.qb)={vddc}
.ic v(xm.xarray.xr14c0.q)=0
.ic v(xm.xarray.xr14c0.qb)={vddc}
.ic v(xm.xarray.xr14c1.q)={vddc}
.ic v(xm.xarray.xr14c1.qb)=0
.ic v(xm.xarray.xr14c2.q)=0
.ic v(xm.xarray.xr14c2.qb)={vddc}
.ic v(xm.xarray.xr14c3.q)={vddc}
.ic v(xm.xarray.xr14c3.qb)=0
.ic v(xm.xarray.xr14c4.q)=0
.ic v(xm.xarray.xr14c4.qb)={vddc}
.ic v(xm.xarray.xr14c5.q)={vddc}
.ic v(xm.xarray.xr14c5.qb)=0
.ic v(xm.xarray.xr14c6.q)=0
.ic v(xm.xarray.xr14c6.qb)={vddc}
.ic v(xm.xarray.xr14c7.q)={vddc}
.ic v(xm.xarray.xr14c7.qb)=0
.ic v(xm.xarray.xr14c8.q)=0
.ic v(xm.xarray.xr14c8.qb)={vddc}
.ic v(xm.xarray.xr14c9.q)={vddc}
.ic v(xm.xarray.xr14c9.qb)=0
.ic v(xm.xarray.xr14c10.q)=0
.ic v(xm.xarray.xr14c10.qb)={vddc}
.ic v(xm.xarray.xr14c11.q)={vddc}
.ic v(xm.xarray.xr14c11.qb)=0
.ic v(xm.xarray.xr14c12.q)=0
.ic v(xm.xarray.xr14c12.qb)={vddc}
.ic v(xm.xarray.xr14c13.q)={vddc}
.ic v(xm.xarray.xr14c13.qb)=0
.ic v(xm.xarray.xr14c14.q)=0
.ic v(xm.xarray.xr14c14.qb)={vddc}
.ic v(xm.xarray.xr14c15.q)={vddc}
.ic v(xm.xarray.xr14c15.qb)=0
.ic v(xm.xarray.xr15c0.q)={vddc}
.ic v(xm.xarray.xr15c0.qb)=0
.ic v(xm.xarray.xr15c1.q)=0
.ic v(xm.xarray.xr15c1.qb)={vddc}
.ic v(xm.xarray.xr15c2.q)={vddc}
.ic v(xm.xarray.xr15c2.qb)=0
.ic v(xm.xarray.xr15c3.q)=0
.ic v(xm.xarray.xr15c3.qb)={vddc}
.ic v(xm.xarray.xr15c4.q)={vddc}
.ic v(xm.xarray.xr15c4.qb)=0
.ic v(xm.xarray.xr15c5.q)=0
.ic v(xm.xarray.xr15c5.qb)={vddc}
.ic v(xm.xarray.xr15c6.q)={vddc}
.ic v(xm.xarray.xr15c6.qb)=0
.ic v(xm.xarray.xr15c7.q)=0
.ic v(xm.xarray.xr15c7.qb)={vddc}
.ic v(xm.xarray.xr15c8.q)={vddc}
.ic v(xm.xarray.xr15c8.qb)=0
.ic v(xm.xarray.xr15c9.q)=0
.ic v(xm.xarray.xr15c9.qb)={vddc}
.ic v(xm.xarray.xr15c10.q)={vddc}
.ic v(xm.xarray.xr15c10.qb)=0
.ic v(xm.xarray.xr15c11.q)=0
.ic v(xm.xarray.xr15c11.qb)={vddc}
.ic v(xm.xarray.xr15c12.q)={vddc}
.ic v(xm.xarray.xr15c12.qb)=0
.ic v(xm.xarray.xr15c13.q)=0
.ic v(xm.xarray.xr15c13.qb)={vddc}
.ic v(xm.xarray.xr15c14.q)={vddc}
.ic v(xm.xarray.xr15c14.qb)=0
.ic v(xm.xarray.xr15c15.q)=0
.ic v(xm.xarray.xr15c15.qb)={vddc}
.ic v(xm.xcontrol.xfce.m)=0
.ic v(xm.xcontrol.xfce.mb)={vdd}
.ic v(xm.xcontrol.xfce.s)={vdd}
.ic v(xm.xcontrol.xfrd.m)=0
.ic v(xm.xcontrol.xfrd.mb)={vdd}
.ic v(xm.xcontrol.xfrd.s)={vdd}
.ic v(xm.xcontrol.xfwe.m)=0
.ic v(xm.xcontrol.xfwe.mb)={vdd}
.ic v(xm.xcontrol.xfwe.s)={vdd}
.ic v(xm.xcontrol.xfcal.m)=0
.ic v(xm.xcontrol.xfcal.mb)={vdd}
.ic v(xm.xcontrol.xfcal.s)={vdd}
.ic v(xm.xcontrol.xfa0.m)=0
.ic v(xm.xcontrol.xfa0.mb)={vdd}
.ic v(xm.xcontrol.xfa0.s)={vdd}
.ic v(xm.xcontrol.xfa1.m)=0
.ic v(xm.xcontrol.xfa1.mb)={vdd}
.ic v(xm.xcontrol.xfa1.s)={vdd}
.ic v(xm.xcontrol.xfa2.m)=0
.ic v(xm.xcontrol.xfa2.mb)={vdd}
.ic v(xm.xcontrol.xfa2.s)={vdd}
.ic v(xm.xcontrol.xfa3.m)=0
.ic v(xm.xcontrol.xfa3.mb)={vdd}
.ic v(xm.xcontrol.xfa3.s)={vdd}
.ic v(xm.xcontrol.xfa4.m)=0
.ic v(xm.xcontrol.xfa4.mb)={vdd}
.ic v(xm.xcontrol.xfa4.s)={vdd}
.ic v(xm.xcontrol.xfa5.m)=0
.ic v(xm.xcontrol.xfa5.mb)={vdd}
.ic v(xm.xcontrol.xfa5.s)={vdd}
.ic v(xm.xcontrol.xfd0.m)=0
.ic v(xm.xcontrol.xfd0.mb)={vdd}
.ic v(xm.xcontrol.xfd0.s)={vdd}
.ic v(xm.xcontrol.xfd1.m)=0
.ic v(xm.xcontrol.xfd1.mb)={vdd}
.ic v(xm.xcontrol.xfd1.s)={vdd}
.ic v(xm.xcontrol.xfd2.m)=0
.ic v(xm.xcontrol.xfd2.mb)={vdd}
.ic v(xm.xcontrol.xfd2.s)={vdd}
.ic v(xm.xcontrol.xfd3.m)=0
.ic v(xm.xcontrol.xfd3.mb)={vdd}
.ic v(xm.xcontrol.xfd3.s)={vdd}
.ic v(xm.xcontrol.xicg.l)=0
.ic v(xm.xcontrol.xicg.lb)={vdd}
.ic v(xm.xs0.xsa.q)=0
.ic v(xm.xs0.xsa.qb)={vdd}
.ic v(xm.xs1.xsa.q)=0
.ic v(xm.xs1.xsa.qb)={vdd}
.ic v(xm.xs2.xsa.q)=0
.ic v(xm.xs2.xsa.qb)={vdd}
.ic v(xm.xs3.xsa.q)=0
.ic v(xm.xs3.xsa.qb)={vdd}

.csparam supply = {vdd}
.csparam cell_supply = {vddc}
.save i(vdd_control) i(vdd_rowdec) i(vdd_array) i(vdd_slice) i(vdd_header) i(vdd_bitline) i(vdd_write) i(vdd_senseamp) i(vddc) v(dout0) v(clk)
.tran 10p 190n 0 0.05n
.control
run
* supply charge in each read window and in the idle cycle at 170 ns
let vdd_control_read = 0
meas tran q_vdd_control_0 integ i(vdd_control) from=50n to=60n
let vdd_control_read = vdd_control_read - q_vdd_control_0 / 8
meas tran q_vdd_control_1 integ i(vdd_control) from=60n to=70n
let vdd_control_read = vdd_control_read - q_vdd_control_1 / 8
meas tran q_vdd_control_2 integ i(vdd_control) from=70n to=80n
let vdd_control_read = vdd_control_read - q_vdd_control_2 / 8
meas tran q_vdd_control_3 integ i(vdd_control) from=80n to=90n
let vdd_control_read = vdd_control_read - q_vdd_control_3 / 8
meas tran q_vdd_control_4 integ i(vdd_control) from=130n to=140n
let vdd_control_read = vdd_control_read - q_vdd_control_4 / 8
meas tran q_vdd_control_5 integ i(vdd_control) from=140n to=150n
let vdd_control_read = vdd_control_read - q_vdd_control_5 / 8
meas tran q_vdd_control_6 integ i(vdd_control) from=150n to=160n
let vdd_control_read = vdd_control_read - q_vdd_control_6 / 8
meas tran q_vdd_control_7 integ i(vdd_control) from=160n to=170n
let vdd_control_read = vdd_control_read - q_vdd_control_7 / 8
meas tran q_vdd_control_idle integ i(vdd_control) from=170n to=180n
let vdd_rowdec_read = 0
meas tran q_vdd_rowdec_0 integ i(vdd_rowdec) from=50n to=60n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_0 / 8
meas tran q_vdd_rowdec_1 integ i(vdd_rowdec) from=60n to=70n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_1 / 8
meas tran q_vdd_rowdec_2 integ i(vdd_rowdec) from=70n to=80n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_2 / 8
meas tran q_vdd_rowdec_3 integ i(vdd_rowdec) from=80n to=90n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_3 / 8
meas tran q_vdd_rowdec_4 integ i(vdd_rowdec) from=130n to=140n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_4 / 8
meas tran q_vdd_rowdec_5 integ i(vdd_rowdec) from=140n to=150n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_5 / 8
meas tran q_vdd_rowdec_6 integ i(vdd_rowdec) from=150n to=160n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_6 / 8
meas tran q_vdd_rowdec_7 integ i(vdd_rowdec) from=160n to=170n
let vdd_rowdec_read = vdd_rowdec_read - q_vdd_rowdec_7 / 8
meas tran q_vdd_rowdec_idle integ i(vdd_rowdec) from=170n to=180n
let vdd_array_read = 0
meas tran q_vdd_array_0 integ i(vdd_array) from=50n to=60n
let vdd_array_read = vdd_array_read - q_vdd_array_0 / 8
meas tran q_vdd_array_1 integ i(vdd_array) from=60n to=70n
let vdd_array_read = vdd_array_read - q_vdd_array_1 / 8
meas tran q_vdd_array_2 integ i(vdd_array) from=70n to=80n
let vdd_array_read = vdd_array_read - q_vdd_array_2 / 8
meas tran q_vdd_array_3 integ i(vdd_array) from=80n to=90n
let vdd_array_read = vdd_array_read - q_vdd_array_3 / 8
meas tran q_vdd_array_4 integ i(vdd_array) from=130n to=140n
let vdd_array_read = vdd_array_read - q_vdd_array_4 / 8
meas tran q_vdd_array_5 integ i(vdd_array) from=140n to=150n
let vdd_array_read = vdd_array_read - q_vdd_array_5 / 8
meas tran q_vdd_array_6 integ i(vdd_array) from=150n to=160n
let vdd_array_read = vdd_array_read - q_vdd_array_6 / 8
meas tran q_vdd_array_7 integ i(vdd_array) from=160n to=170n
let vdd_array_read = vdd_array_read - q_vdd_array_7 / 8
meas tran q_vdd_array_idle integ i(vdd_array) from=170n to=180n
let vdd_slice_read = 0
meas tran q_vdd_slice_0 integ i(vdd_slice) from=50n to=60n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_0 / 8
meas tran q_vdd_slice_1 integ i(vdd_slice) from=60n to=70n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_1 / 8
meas tran q_vdd_slice_2 integ i(vdd_slice) from=70n to=80n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_2 / 8
meas tran q_vdd_slice_3 integ i(vdd_slice) from=80n to=90n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_3 / 8
meas tran q_vdd_slice_4 integ i(vdd_slice) from=130n to=140n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_4 / 8
meas tran q_vdd_slice_5 integ i(vdd_slice) from=140n to=150n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_5 / 8
meas tran q_vdd_slice_6 integ i(vdd_slice) from=150n to=160n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_6 / 8
meas tran q_vdd_slice_7 integ i(vdd_slice) from=160n to=170n
let vdd_slice_read = vdd_slice_read - q_vdd_slice_7 / 8
meas tran q_vdd_slice_idle integ i(vdd_slice) from=170n to=180n
let vdd_header_read = 0
meas tran q_vdd_header_0 integ i(vdd_header) from=50n to=60n
let vdd_header_read = vdd_header_read - q_vdd_header_0 / 8
meas tran q_vdd_header_1 integ i(vdd_header) from=60n to=70n
let vdd_header_read = vdd_header_read - q_vdd_header_1 / 8
meas tran q_vdd_header_2 integ i(vdd_header) from=70n to=80n
let vdd_header_read = vdd_header_read - q_vdd_header_2 / 8
meas tran q_vdd_header_3 integ i(vdd_header) from=80n to=90n
let vdd_header_read = vdd_header_read - q_vdd_header_3 / 8
meas tran q_vdd_header_4 integ i(vdd_header) from=130n to=140n
let vdd_header_read = vdd_header_read - q_vdd_header_4 / 8
meas tran q_vdd_header_5 integ i(vdd_header) from=140n to=150n
let vdd_header_read = vdd_header_read - q_vdd_header_5 / 8
meas tran q_vdd_header_6 integ i(vdd_header) from=150n to=160n
let vdd_header_read = vdd_header_read - q_vdd_header_6 / 8
meas tran q_vdd_header_7 integ i(vdd_header) from=160n to=170n
let vdd_header_read = vdd_header_read - q_vdd_header_7 / 8
meas tran q_vdd_header_idle integ i(vdd_header) from=170n to=180n
let vdd_bitline_read = 0
meas tran q_vdd_bitline_0 integ i(vdd_bitline) from=50n to=60n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_0 / 8
meas tran q_vdd_bitline_1 integ i(vdd_bitline) from=60n to=70n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_1 / 8
meas tran q_vdd_bitline_2 integ i(vdd_bitline) from=70n to=80n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_2 / 8
meas tran q_vdd_bitline_3 integ i(vdd_bitline) from=80n to=90n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_3 / 8
meas tran q_vdd_bitline_4 integ i(vdd_bitline) from=130n to=140n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_4 / 8
meas tran q_vdd_bitline_5 integ i(vdd_bitline) from=140n to=150n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_5 / 8
meas tran q_vdd_bitline_6 integ i(vdd_bitline) from=150n to=160n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_6 / 8
meas tran q_vdd_bitline_7 integ i(vdd_bitline) from=160n to=170n
let vdd_bitline_read = vdd_bitline_read - q_vdd_bitline_7 / 8
meas tran q_vdd_bitline_idle integ i(vdd_bitline) from=170n to=180n
let vdd_write_read = 0
meas tran q_vdd_write_0 integ i(vdd_write) from=50n to=60n
let vdd_write_read = vdd_write_read - q_vdd_write_0 / 8
meas tran q_vdd_write_1 integ i(vdd_write) from=60n to=70n
let vdd_write_read = vdd_write_read - q_vdd_write_1 / 8
meas tran q_vdd_write_2 integ i(vdd_write) from=70n to=80n
let vdd_write_read = vdd_write_read - q_vdd_write_2 / 8
meas tran q_vdd_write_3 integ i(vdd_write) from=80n to=90n
let vdd_write_read = vdd_write_read - q_vdd_write_3 / 8
meas tran q_vdd_write_4 integ i(vdd_write) from=130n to=140n
let vdd_write_read = vdd_write_read - q_vdd_write_4 / 8
meas tran q_vdd_write_5 integ i(vdd_write) from=140n to=150n
let vdd_write_read = vdd_write_read - q_vdd_write_5 / 8
meas tran q_vdd_write_6 integ i(vdd_write) from=150n to=160n
let vdd_write_read = vdd_write_read - q_vdd_write_6 / 8
meas tran q_vdd_write_7 integ i(vdd_write) from=160n to=170n
let vdd_write_read = vdd_write_read - q_vdd_write_7 / 8
meas tran q_vdd_write_idle integ i(vdd_write) from=170n to=180n
let vdd_senseamp_read = 0
meas tran q_vdd_senseamp_0 integ i(vdd_senseamp) from=50n to=60n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_0 / 8
meas tran q_vdd_senseamp_1 integ i(vdd_senseamp) from=60n to=70n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_1 / 8
meas tran q_vdd_senseamp_2 integ i(vdd_senseamp) from=70n to=80n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_2 / 8
meas tran q_vdd_senseamp_3 integ i(vdd_senseamp) from=80n to=90n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_3 / 8
meas tran q_vdd_senseamp_4 integ i(vdd_senseamp) from=130n to=140n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_4 / 8
meas tran q_vdd_senseamp_5 integ i(vdd_senseamp) from=140n to=150n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_5 / 8
meas tran q_vdd_senseamp_6 integ i(vdd_senseamp) from=150n to=160n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_6 / 8
meas tran q_vdd_senseamp_7 integ i(vdd_senseamp) from=160n to=170n
let vdd_senseamp_read = vdd_senseamp_read - q_vdd_senseamp_7 / 8
meas tran q_vdd_senseamp_idle integ i(vdd_senseamp) from=170n to=180n
let vddc_read = 0
meas tran q_vddc_0 integ i(vddc) from=50n to=60n
let vddc_read = vddc_read - q_vddc_0 / 8
meas tran q_vddc_1 integ i(vddc) from=60n to=70n
let vddc_read = vddc_read - q_vddc_1 / 8
meas tran q_vddc_2 integ i(vddc) from=70n to=80n
let vddc_read = vddc_read - q_vddc_2 / 8
meas tran q_vddc_3 integ i(vddc) from=80n to=90n
let vddc_read = vddc_read - q_vddc_3 / 8
meas tran q_vddc_4 integ i(vddc) from=130n to=140n
let vddc_read = vddc_read - q_vddc_4 / 8
meas tran q_vddc_5 integ i(vddc) from=140n to=150n
let vddc_read = vddc_read - q_vddc_5 / 8
meas tran q_vddc_6 integ i(vddc) from=150n to=160n
let vddc_read = vddc_read - q_vddc_6 / 8
meas tran q_vddc_7 integ i(vddc) from=160n to=170n
let vddc_read = vddc_read - q_vddc_7 / 8
meas tran q_vddc_idle integ i(vddc) from=170n to=180n
let volts = $&supply
let cell_volts = $&cell_supply
let total_read = 0
let total_idle = 0
let e_control = vdd_control_read * volts * 1e12
let i_control = -q_vdd_control_idle * volts * 1e12
let total_read = total_read + e_control
let total_idle = total_idle + i_control
echo "read_control_pj = $&e_control"
echo "idle_control_pj = $&i_control"
let e_rowdec = vdd_rowdec_read * volts * 1e12
let i_rowdec = -q_vdd_rowdec_idle * volts * 1e12
let total_read = total_read + e_rowdec
let total_idle = total_idle + i_rowdec
echo "read_rowdec_pj = $&e_rowdec"
echo "idle_rowdec_pj = $&i_rowdec"
let e_array = vdd_array_read * volts * 1e12
let i_array = -q_vdd_array_idle * volts * 1e12
let total_read = total_read + e_array
let total_idle = total_idle + i_array
echo "read_array_pj = $&e_array"
echo "idle_array_pj = $&i_array"
let e_slice = vdd_slice_read * volts * 1e12
let i_slice = -q_vdd_slice_idle * volts * 1e12
let total_read = total_read + e_slice
let total_idle = total_idle + i_slice
echo "read_slice_pj = $&e_slice"
echo "idle_slice_pj = $&i_slice"
let e_header = vdd_header_read * volts * 1e12
let i_header = -q_vdd_header_idle * volts * 1e12
let total_read = total_read + e_header
let total_idle = total_idle + i_header
echo "read_header_pj = $&e_header"
echo "idle_header_pj = $&i_header"
let e_bitline = vdd_bitline_read * volts * 1e12
let i_bitline = -q_vdd_bitline_idle * volts * 1e12
let total_read = total_read + e_bitline
let total_idle = total_idle + i_bitline
echo "read_bitline_pj = $&e_bitline"
echo "idle_bitline_pj = $&i_bitline"
let e_write = vdd_write_read * volts * 1e12
let i_write = -q_vdd_write_idle * volts * 1e12
let total_read = total_read + e_write
let total_idle = total_idle + i_write
echo "read_write_pj = $&e_write"
echo "idle_write_pj = $&i_write"
let e_senseamp = vdd_senseamp_read * volts * 1e12
let i_senseamp = -q_vdd_senseamp_idle * volts * 1e12
let total_read = total_read + e_senseamp
let total_idle = total_idle + i_senseamp
echo "read_senseamp_pj = $&e_senseamp"
echo "idle_senseamp_pj = $&i_senseamp"
* vddc charge: positive when drawn, negative when a read column returns it
let e_vddc = vddc_read * cell_volts * 1e12
let i_vddc = -q_vddc_idle * cell_volts * 1e12
echo "read_vddc_pj = $&e_vddc"
echo "idle_vddc_pj = $&i_vddc"
echo "read_vdd_total_pj = $&total_read"
echo "idle_vdd_total_pj = $&total_idle"
.endc
.end
