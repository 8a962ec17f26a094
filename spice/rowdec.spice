* lovage row decoder

.subckt lovage_rowdec a2 a3 a4 a5 a2b a3b a4b a5b wlen
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd vss

* low predecode, addr[3:2], gated by wlen
xl0 a3b a2b wlen lo0 vdd vss lovage_nand3_4
xl1 a3b a2 wlen lo1 vdd vss lovage_nand3_4
xl2 a3 a2b wlen lo2 vdd vss lovage_nand3_4
xl3 a3 a2 wlen lo3 vdd vss lovage_nand3_4

* high predecode, addr[5:4]
xh0 a5b a4b hi0 vdd vss lovage_nand2_2
xh1 a5b a4 hi1 vdd vss lovage_nand2_2
xh2 a5 a4b hi2 vdd vss lovage_nand2_2
xh3 a5 a4 hi3 vdd vss lovage_nand2_2

* predecode lines run the height of the array, about 50 um
cl0 lo0 vss 8f
cl1 lo1 vss 8f
cl2 lo2 vss 8f
cl3 lo3 vss 8f
ch0 hi0 vss 8f
ch1 hi1 vss 8f
ch2 hi2 vss 8f
ch3 hi3 vss 8f

* row select and word-line driver
* wlb carries 16 local inverters and 75 um of wire, about 55 fF
* wlen to wlb is 0.29 ns at tt and 0.42 ns at ss (control bench)
xs0 lo0 hi0 sel0 vdd vss lovage_nor2_2
xd0 sel0 wlb0 vdd vss lovage_inv_wl
xs1 lo1 hi0 sel1 vdd vss lovage_nor2_2
xd1 sel1 wlb1 vdd vss lovage_inv_wl
xs2 lo2 hi0 sel2 vdd vss lovage_nor2_2
xd2 sel2 wlb2 vdd vss lovage_inv_wl
xs3 lo3 hi0 sel3 vdd vss lovage_nor2_2
xd3 sel3 wlb3 vdd vss lovage_inv_wl
xs4 lo0 hi1 sel4 vdd vss lovage_nor2_2
xd4 sel4 wlb4 vdd vss lovage_inv_wl
xs5 lo1 hi1 sel5 vdd vss lovage_nor2_2
xd5 sel5 wlb5 vdd vss lovage_inv_wl
xs6 lo2 hi1 sel6 vdd vss lovage_nor2_2
xd6 sel6 wlb6 vdd vss lovage_inv_wl
xs7 lo3 hi1 sel7 vdd vss lovage_nor2_2
xd7 sel7 wlb7 vdd vss lovage_inv_wl
xs8 lo0 hi2 sel8 vdd vss lovage_nor2_2
xd8 sel8 wlb8 vdd vss lovage_inv_wl
xs9 lo1 hi2 sel9 vdd vss lovage_nor2_2
xd9 sel9 wlb9 vdd vss lovage_inv_wl
xs10 lo2 hi2 sel10 vdd vss lovage_nor2_2
xd10 sel10 wlb10 vdd vss lovage_inv_wl
xs11 lo3 hi2 sel11 vdd vss lovage_nor2_2
xd11 sel11 wlb11 vdd vss lovage_inv_wl
xs12 lo0 hi3 sel12 vdd vss lovage_nor2_2
xd12 sel12 wlb12 vdd vss lovage_inv_wl
xs13 lo1 hi3 sel13 vdd vss lovage_nor2_2
xd13 sel13 wlb13 vdd vss lovage_inv_wl
xs14 lo2 hi3 sel14 vdd vss lovage_nor2_2
xd14 sel14 wlb14 vdd vss lovage_inv_wl
xs15 lo3 hi3 sel15 vdd vss lovage_nor2_2
xd15 sel15 wlb15 vdd vss lovage_inv_wl
.ends
