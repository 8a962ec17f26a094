control and row decoder block bench
.include spice/gates.spice
.include spice/rowdec.spice
.include spice/control.spice

* source buffer, 60 ps edges at the pin
.subckt source in out vdd vss
x1 in mid vdd vss lovage_inv_1
x2 mid out vdd vss lovage_inv_2
.ends

* local inverters of one row, 16 cells lumped into one wide pair
.subckt rowload wlb vdd vss
xn lwl wlb vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xp lwl wlb vss vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
cw wlb vss 20f
.ends

vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* clock
vclk clk_s 0 pwl(0 0 10n 0 10.06n {vdd} 15n {vdd} 15.06n 0 20n 0 20.06n {vdd} 25n {vdd} 25.06n 0 30n 0 30.06n {vdd} 35n {vdd} 35.06n 0 40n 0 40.06n {vdd} 45n {vdd} 45.06n 0 50n 0 50.06n {vdd} 55n {vdd} 55.06n 0)
xbclk clk_s clk drive 0 source

* inputs move 1 ns after each edge
* read row 9 column 2, write row 6 column 1 (every row bit moves), calibration on column 3,
* ce low with we high and new data, read row 0 column 0
vce ce_s 0 pwl(0n {vdd} 31n {vdd} 31.06n 0 41n 0 41.06n {vdd})
xbce ce_s ce drive 0 source
vwe we_s 0 pwl(0n 0 11n 0 11.06n {vdd} 21n {vdd} 21.06n 0 31n 0 31.06n {vdd} 41n {vdd} 41.06n 0)
xbwe we_s we drive 0 source
vcal cal_s 0 pwl(0n 0 21n 0 21.06n {vdd} 31n {vdd} 31.06n 0)
xbcal cal_s cal drive 0 source
va0 a0_s 0 pwl(0n 0 11n 0 11.06n {vdd} 31n {vdd} 31.06n 0)
xba0 a0_s a0 drive 0 source
va1 a1_s 0 pwl(0n {vdd} 11n {vdd} 11.06n 0 21n 0 21.06n {vdd} 31n {vdd} 31.06n 0)
xba1 a1_s a1 drive 0 source
va2 a2_s 0 pwl(0n {vdd} 11n {vdd} 11.06n 0 21n 0 21.06n {vdd} 31n {vdd} 31.06n 0)
xba2 a2_s a2 drive 0 source
va3 a3_s 0 pwl(0n 0 11n 0 11.06n {vdd} 31n {vdd} 31.06n 0)
xba3 a3_s a3 drive 0 source
va4 a4_s 0 pwl(0n 0 11n 0 11.06n {vdd} 31n {vdd} 31.06n 0)
xba4 a4_s a4 drive 0 source
va5 a5_s 0 pwl(0n {vdd} 11n {vdd} 11.06n 0 21n 0 21.06n {vdd} 31n {vdd} 31.06n 0)
xba5 a5_s a5 drive 0 source
vdin0 din0_s 0 pwl(0n 0 21n 0 21.06n {vdd})
xbdin0 din0_s din0 drive 0 source
vdin1 din1_s 0 pwl(0n 0 11n 0 11.06n {vdd} 21n {vdd} 21.06n 0 41n 0 41.06n {vdd})
xbdin1 din1_s din1 drive 0 source
vdin2 din2_s 0 pwl(0n 0 21n 0 21.06n {vdd})
xbdin2 din2_s din2 drive 0 source
vdin3 din3_s 0 pwl(0n 0 11n 0 11.06n {vdd} 21n {vdd} 21.06n 0 41n 0 41.06n {vdd})
xbdin3 din3_s din3 drive 0 source

xctl clk ce we cal a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b rdin0 rdin1 rdin2 rdin3 calq
+ rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3 cs0 cs1 cs2 cs3 pre_b wlen wen sae vdd 0 lovage_control
xrow ra2 ra3 ra4 ra5 ra2b ra3b ra4b ra5b wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd 0 lovage_rowdec

* loads: a cs line is about 89 fF; the others as measured on the extracted slice at tt (four slices and
* 2 fF of route): rdc 53 fF, pre_b of a column group 31, sel_b 61, pre_b 27, wen 39, sae 91
xl0 wlb0 vdd 0 rowload
xl1 wlb1 vdd 0 rowload
xl2 wlb2 vdd 0 rowload
xl3 wlb3 vdd 0 rowload
xl4 wlb4 vdd 0 rowload
xl5 wlb5 vdd 0 rowload
xl6 wlb6 vdd 0 rowload
xl7 wlb7 vdd 0 rowload
xl8 wlb8 vdd 0 rowload
xl9 wlb9 vdd 0 rowload
xl10 wlb10 vdd 0 rowload
xl11 wlb11 vdd 0 rowload
xl12 wlb12 vdd 0 rowload
xl13 wlb13 vdd 0 rowload
xl14 wlb14 vdd 0 rowload
xl15 wlb15 vdd 0 rowload
ccs0 cs0 0 89f
ccs1 cs1 0 89f
ccs2 cs2 0 89f
ccs3 cs3 0 89f
crdc0 rdc0 0 53f
crdc1 rdc1 0 53f
crdc2 rdc2 0 53f
crdc3 rdc3 0 53f
cpre_b0 pre_b0 0 31f
cpre_b1 pre_b1 0 31f
cpre_b2 pre_b2 0 31f
cpre_b3 pre_b3 0 31f
csel_b0 sel_b0 0 61f
csel_b1 sel_b1 0 61f
csel_b2 sel_b2 0 61f
csel_b3 sel_b3 0 61f
cpre_b pre_b 0 27f
cwen wen 0 39f
csae sae 0 91f
cra2 ra2 0 5f
cra3 ra3 0 5f
cra4 ra4 0 5f
cra5 ra5 0 5f
cra2b ra2b 0 5f
cra3b ra3b 0 5f
cra4b ra4b 0 5f
cra5b ra5b 0 5f
crdin0 rdin0 0 10f
crdin1 rdin1 0 10f
crdin2 rdin2 0 10f
crdin3 rdin3 0 10f
ccalq calq 0 10f

* idle registers, q low
.ic v(xctl.xfce.s)={vdd}
.ic v(xctl.xfwe.s)={vdd}
.ic v(xctl.xfrw.s)={vdd}
.ic v(xctl.xfcal.s)={vdd}
.ic v(xctl.xfrd.s)={vdd}
.ic v(xctl.xfa0.s)={vdd}
.ic v(xctl.xfa1.s)={vdd}
.ic v(xctl.xfa2.s)={vdd}
.ic v(xctl.xfa3.s)={vdd}
.ic v(xctl.xfa4.s)={vdd}
.ic v(xctl.xfa5.s)={vdd}
.ic v(xctl.xfd0.s)={vdd}
.ic v(xctl.xfd1.s)={vdd}
.ic v(xctl.xfd2.s)={vdd}
.ic v(xctl.xfd3.s)={vdd}
.ic v(xctl.xrg0.l)=0
.ic v(xctl.xrg1.l)=0
.ic v(xctl.xrg2.l)=0
.ic v(xctl.xrg3.l)=0

.control
save clk rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 sel_b0 sel_b1 sel_b2 sel_b3 cs0 cs1 cs2 cs3 pre_b wen sae wlen ra2 ra3 ra4 ra5 xrow.hi1 xrow.hi2 rdin0 rdin1 rdin2 rdin3 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd vdd#branch
tran 10p 60n

let half = v(vdd)[0] / 2

* clock edges at the pin
meas tran e1 when v(clk)=half rise=1 from=9n
meas tran e2 when v(clk)=half rise=1 from=19n
meas tran e3 when v(clk)=half rise=1 from=29n
meas tran e4 when v(clk)=half rise=1 from=39n
meas tran e5 when v(clk)=half rise=1 from=49n

* read
meas tran t_rdc_at when v(rdc2)=half rise=1 from=9.5n
let t_rdc = (t_rdc_at - e1) * 1e9
meas tran t_cs_rise_at when v(cs2)=half rise=1 from=9.5n
let t_cs_rise = (t_cs_rise_at - e1) * 1e9
meas tran t_pre_rise_at when v(pre_b2)=half rise=1 from=9.5n
let t_pre_rise = (t_pre_rise_at - e1) * 1e9
meas tran t_sel_fall_at when v(sel_b2)=half fall=1 from=9.5n
let t_sel_fall = (t_sel_fall_at - e1) * 1e9
meas tran t_wlen_rise_at when v(wlen)=half rise=1 from=9.5n
let t_wlen_rise = (t_wlen_rise_at - e1) * 1e9
meas tran t_wlb_fall_at when v(wlb9)=half fall=1 from=9.5n
let t_wlb_fall = (t_wlb_fall_at - e1) * 1e9
meas tran t_sae_rise_at when v(sae)=half rise=1 from=9.5n
let t_sae_rise = (t_sae_rise_at - e1) * 1e9
meas tran t_sel_rise_at when v(sel_b2)=half rise=1 from=9.5n
let t_sel_rise = (t_sel_rise_at - e1) * 1e9
meas tran t_cs_fall_at when v(cs2)=half fall=1 from=9.5n
let t_cs_fall = (t_cs_fall_at - e1) * 1e9
meas tran t_wlen_fall_at when v(wlen)=half fall=1 from=9.5n
let t_wlen_fall = (t_wlen_fall_at - e1) * 1e9
meas tran t_wlb_rise_at when v(wlb9)=half rise=1 from=9.5n
let t_wlb_rise = (t_wlb_rise_at - e1) * 1e9
meas tran t_rdc_fall_at when v(rdc2)=half fall=1 from=9.5n
let t_rdc_fall = (t_rdc_fall_at - e1) * 1e9
meas tran t_pre_fall_at when v(pre_b2)=half fall=1 from=9.5n
let t_pre_fall = (t_pre_fall_at - e1) * 1e9
meas tran t_sae_fall_at when v(sae)=half fall=1 from=9.5n
let t_sae_fall = (t_sae_fall_at - e1) * 1e9
let split_window = t_sae_rise - t_wlb_fall
let read_max_v = 0
foreach node rdc0 rdc1 rdc3 cs0 cs1 cs3 pre_b0 pre_b1 pre_b3 wen
  meas tran peak max v($node) from=10n to=20n
  if peak > read_max_v
    let read_max_v = peak
  end
end
let read_min_v = 2
foreach node sel_b0 sel_b1 sel_b3
  meas tran dip min v($node) from=10n to=20n
  if dip < read_min_v
    let read_min_v = dip
  end
end

* write
meas tran tw_cs_rise_at when v(cs1)=half rise=1 from=19.5n
let tw_cs_rise = (tw_cs_rise_at - e2) * 1e9
meas tran tw_pre_rise_at when v(pre_b1)=half rise=1 from=19.5n
let tw_pre_rise = (tw_pre_rise_at - e2) * 1e9
meas tran tw_sel_fall_at when v(sel_b1)=half fall=1 from=19.5n
let tw_sel_fall = (tw_sel_fall_at - e2) * 1e9
meas tran tw_wen_rise_at when v(wen)=half rise=1 from=19.5n
let tw_wen_rise = (tw_wen_rise_at - e2) * 1e9
meas tran tw_wlen_rise_at when v(wlen)=half rise=1 from=19.5n
let tw_wlen_rise = (tw_wlen_rise_at - e2) * 1e9
meas tran tw_wlb_fall_at when v(wlb6)=half fall=1 from=19.5n
let tw_wlb_fall = (tw_wlb_fall_at - e2) * 1e9
meas tran tw_cs_fall_at when v(cs1)=half fall=1 from=19.5n
let tw_cs_fall = (tw_cs_fall_at - e2) * 1e9
meas tran tw_wlb_rise_at when v(wlb6)=half rise=1 from=19.5n
let tw_wlb_rise = (tw_wlb_rise_at - e2) * 1e9
meas tran tw_wen_fall_at when v(wen)=half fall=1 from=19.5n
let tw_wen_fall = (tw_wen_fall_at - e2) * 1e9
meas tran tw_pre_fall_at when v(pre_b1)=half fall=1 from=19.5n
let tw_pre_fall = (tw_pre_fall_at - e2) * 1e9
meas tran tw_sel_rise_at when v(sel_b1)=half rise=1 from=19.5n
let tw_sel_rise = (tw_sel_rise_at - e2) * 1e9
let write_wl_width = tw_wlb_rise - tw_wlb_fall
let wen_after_cs = tw_wen_fall - tw_cs_fall
let wen_after_release = tw_wen_rise - tw_pre_rise
meas tran tw_rdc_max max v(rdc1) from=20n to=30n

* registered row address settles before wlen, every bit moves in the write cycle
let t_addr_settle = 0
foreach node ra2 ra3 ra4 ra5 xrow.hi1 xrow.hi2
  meas tran settle_at when v($node)=half cross=1 from=19.5n
  let settle = (settle_at - e2) * 1e9
  if settle > t_addr_settle
    let t_addr_settle = settle
  end
end
let wlen_margin = tw_wlen_rise - t_addr_settle

* calibration
meas tran tc_pre_rise_at when v(pre_b3)=half rise=1 from=29.5n
let tc_pre_rise = (tc_pre_rise_at - e3) * 1e9
meas tran tc_sel_fall_at when v(sel_b3)=half fall=1 from=29.5n
let tc_sel_fall = (tc_sel_fall_at - e3) * 1e9
meas tran tc_sae_rise_at when v(sae)=half rise=1 from=29.5n
let tc_sae_rise = (tc_sae_rise_at - e3) * 1e9
meas tran tc_sel_rise_at when v(sel_b3)=half rise=1 from=29.5n
let tc_sel_rise = (tc_sel_rise_at - e3) * 1e9
meas tran tc_sae_fall_at when v(sae)=half fall=1 from=29.5n
let tc_sae_fall = (tc_sae_fall_at - e3) * 1e9
let cal_max_v = 0
foreach node rdc0 rdc1 rdc2 rdc3 wen wlen cs0 cs1 cs2 cs3
  meas tran peak max v($node) from=30n to=40n
  if peak > cal_max_v
    let cal_max_v = peak
  end
end

* ce low
let idle_max_v = 0
let idle_min_v = 2
foreach node sel_b0 sel_b1 sel_b2 sel_b3
  meas tran dip min v($node) from=41n to=50n
  if dip < idle_min_v
    let idle_min_v = dip
  end
end
foreach node rdc0 rdc1 rdc2 rdc3 pre_b0 pre_b1 pre_b2 pre_b3 cs0 cs1 cs2 cs3 pre_b wen wlen sae
  meas tran peak max v($node) from=41n to=50n
  if peak > idle_max_v
    let idle_max_v = peak
  end
end

* read after idle
meas tran t5_wlb_fall_at when v(wlb0)=half fall=1 from=49.5n
let t5_wlb_fall = (t5_wlb_fall_at - e5) * 1e9
meas tran t5_sae_rise_at when v(sae)=half rise=1 from=49.5n
let t5_sae_rise = (t5_sae_rise_at - e5) * 1e9
meas tran t5_pre_fall_at when v(pre_b0)=half fall=1 from=49.5n
let t5_pre_fall = (t5_pre_fall_at - e5) * 1e9

* energy drawn from vdd in each kind of cycle, loads included
meas tran q_e_read integ vdd#branch from=9.8n to=19.8n
let e_read = -q_e_read * 2 * half * 1e12
meas tran q_e_write integ vdd#branch from=19.8n to=29.8n
let e_write = -q_e_write * 2 * half * 1e12
meas tran q_e_cal integ vdd#branch from=29.8n to=39.8n
let e_cal = -q_e_cal * 2 * half * 1e12
meas tran q_e_idle integ vdd#branch from=39.8n to=49.8n
let e_idle = -q_e_idle * 2 * half * 1e12

* last event of a cycle; the phases end with the chain after the falling edge at 5 ns
let t_last = t_pre_fall
if t_sae_fall > t_last
  let t_last = t_sae_fall
end
if tw_pre_fall > t_last
  let t_last = tw_pre_fall
end
if tc_sae_fall > t_last
  let t_last = tc_sae_fall
end

* write data is taken in the write cycle only
let rdin_errors = 0
meas tran d0_2 find v(rdin0) at=29n
if d0_2 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d0_3 find v(rdin0) at=39n
if d0_3 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d0_4 find v(rdin0) at=49n
if d0_4 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d0_5 find v(rdin0) at=59n
if d0_5 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d1_2 find v(rdin1) at=29n
if d1_2 < half
  let rdin_errors = rdin_errors + 1
end
meas tran d1_3 find v(rdin1) at=39n
if d1_3 < half
  let rdin_errors = rdin_errors + 1
end
meas tran d1_4 find v(rdin1) at=49n
if d1_4 < half
  let rdin_errors = rdin_errors + 1
end
meas tran d1_5 find v(rdin1) at=59n
if d1_5 < half
  let rdin_errors = rdin_errors + 1
end
meas tran d2_2 find v(rdin2) at=29n
if d2_2 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d2_3 find v(rdin2) at=39n
if d2_3 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d2_4 find v(rdin2) at=49n
if d2_4 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d2_5 find v(rdin2) at=59n
if d2_5 > half
  let rdin_errors = rdin_errors + 1
end
meas tran d3_2 find v(rdin3) at=29n
if d3_2 < half
  let rdin_errors = rdin_errors + 1
end
meas tran d3_3 find v(rdin3) at=39n
if d3_3 < half
  let rdin_errors = rdin_errors + 1
end
meas tran d3_4 find v(rdin3) at=49n
if d3_4 < half
  let rdin_errors = rdin_errors + 1
end
meas tran d3_5 find v(rdin3) at=59n
if d3_5 < half
  let rdin_errors = rdin_errors + 1
end

* a word line that falls outside its own cycle, or any other row's, is a glitch
let glitches = 0
meas tran fall0 when v(wlb0)=half fall=1 from=49.5n
meas tran rise0 when v(wlb0)=half rise=1 from=49.5n
let before = fall0 - 0.1e-9
let after = rise0 + 0.1e-9
meas tran low0a min v(wlb0) from=0 to=$&before
meas tran low0b min v(wlb0) from=$&after to=60n
if low0a < half
  let glitches = glitches + 1
end
if low0b < half
  let glitches = glitches + 1
end
meas tran low1 min v(wlb1) from=0 to=60n
if low1 < half
  let glitches = glitches + 1
end
meas tran low2 min v(wlb2) from=0 to=60n
if low2 < half
  let glitches = glitches + 1
end
meas tran low3 min v(wlb3) from=0 to=60n
if low3 < half
  let glitches = glitches + 1
end
meas tran low4 min v(wlb4) from=0 to=60n
if low4 < half
  let glitches = glitches + 1
end
meas tran low5 min v(wlb5) from=0 to=60n
if low5 < half
  let glitches = glitches + 1
end
meas tran fall6 when v(wlb6)=half fall=1 from=19.5n
meas tran rise6 when v(wlb6)=half rise=1 from=19.5n
let before = fall6 - 0.1e-9
let after = rise6 + 0.1e-9
meas tran low6a min v(wlb6) from=0 to=$&before
meas tran low6b min v(wlb6) from=$&after to=60n
if low6a < half
  let glitches = glitches + 1
end
if low6b < half
  let glitches = glitches + 1
end
meas tran low7 min v(wlb7) from=0 to=60n
if low7 < half
  let glitches = glitches + 1
end
meas tran low8 min v(wlb8) from=0 to=60n
if low8 < half
  let glitches = glitches + 1
end
meas tran fall9 when v(wlb9)=half fall=1 from=9.5n
meas tran rise9 when v(wlb9)=half rise=1 from=9.5n
let before = fall9 - 0.1e-9
let after = rise9 + 0.1e-9
meas tran low9a min v(wlb9) from=0 to=$&before
meas tran low9b min v(wlb9) from=$&after to=60n
if low9a < half
  let glitches = glitches + 1
end
if low9b < half
  let glitches = glitches + 1
end
meas tran low10 min v(wlb10) from=0 to=60n
if low10 < half
  let glitches = glitches + 1
end
meas tran low11 min v(wlb11) from=0 to=60n
if low11 < half
  let glitches = glitches + 1
end
meas tran low12 min v(wlb12) from=0 to=60n
if low12 < half
  let glitches = glitches + 1
end
meas tran low13 min v(wlb13) from=0 to=60n
if low13 < half
  let glitches = glitches + 1
end
meas tran low14 min v(wlb14) from=0 to=60n
if low14 < half
  let glitches = glitches + 1
end
meas tran low15 min v(wlb15) from=0 to=60n
if low15 < half
  let glitches = glitches + 1
end

echo "t_rdc = $&t_rdc"
echo "t_cs_rise = $&t_cs_rise"
echo "t_pre_rise = $&t_pre_rise"
echo "t_sel_fall = $&t_sel_fall"
echo "t_wlen_rise = $&t_wlen_rise"
echo "t_wlb_fall = $&t_wlb_fall"
echo "t_sae_rise = $&t_sae_rise"
echo "t_sel_rise = $&t_sel_rise"
echo "t_cs_fall = $&t_cs_fall"
echo "t_wlen_fall = $&t_wlen_fall"
echo "t_wlb_rise = $&t_wlb_rise"
echo "t_rdc_fall = $&t_rdc_fall"
echo "t_pre_fall = $&t_pre_fall"
echo "t_sae_fall = $&t_sae_fall"
echo "split_window = $&split_window"
echo "read_max_v = $&read_max_v"
echo "read_min_v = $&read_min_v"
echo "tw_cs_rise = $&tw_cs_rise"
echo "tw_pre_rise = $&tw_pre_rise"
echo "tw_sel_fall = $&tw_sel_fall"
echo "tw_wen_rise = $&tw_wen_rise"
echo "tw_wlen_rise = $&tw_wlen_rise"
echo "tw_wlb_fall = $&tw_wlb_fall"
echo "tw_cs_fall = $&tw_cs_fall"
echo "tw_wlb_rise = $&tw_wlb_rise"
echo "tw_wen_fall = $&tw_wen_fall"
echo "tw_pre_fall = $&tw_pre_fall"
echo "tw_sel_rise = $&tw_sel_rise"
echo "write_wl_width = $&write_wl_width"
echo "wen_after_cs = $&wen_after_cs"
echo "wen_after_release = $&wen_after_release"
echo "tw_rdc_max = $&tw_rdc_max"
echo "t_addr_settle = $&t_addr_settle"
echo "wlen_margin = $&wlen_margin"
echo "tc_pre_rise = $&tc_pre_rise"
echo "tc_sel_fall = $&tc_sel_fall"
echo "tc_sae_rise = $&tc_sae_rise"
echo "tc_sel_rise = $&tc_sel_rise"
echo "tc_sae_fall = $&tc_sae_fall"
echo "cal_max_v = $&cal_max_v"
echo "idle_max_v = $&idle_max_v"
echo "idle_min_v = $&idle_min_v"
echo "t5_wlb_fall = $&t5_wlb_fall"
echo "t5_sae_rise = $&t5_sae_rise"
echo "t5_pre_fall = $&t5_pre_fall"
echo "t_last = $&t_last"
echo "e_read = $&e_read"
echo "e_write = $&e_write"
echo "e_cal = $&e_cal"
echo "e_idle = $&e_idle"
echo "rdin_errors = $&rdin_errors"
echo "glitches = $&glitches"
.endc
.end
