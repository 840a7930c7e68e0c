linebuf decode: ctrl from CLK, address then ACT into the predecoders, segment header and wordline

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vret=0.65
.csparam supply={vdd}
.csparam retention={vret}
.include ../build/netlist/predec.spice
.include ../build/netlist/wl_driver.spice
.include ../build/netlist/segctl.spice
.include ../build/netlist/hdr_slice.spice
.include ../build/netlist/ctrl.spice
.include pins.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vret vret 0 {vret}
vss vss 0 0
vbench vbench 0 {vdd}

* one bitcell's pass gates as drawn in bitcell.sch, one side storing 0 and one storing 1
.subckt cell_gates wl vdd vss
xzero vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xone vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt row_load wl vdd vss
x1 wl vdd vss cell_gates
x2 wl vdd vss cell_gates
x3 wl vdd vss cell_gates
x4 wl vdd vss cell_gates
x5 wl vdd vss cell_gates
x6 wl vdd vss cell_gates
x7 wl vdd vss cell_gates
x8 wl vdd vss cell_gates
x9 wl vdd vss cell_gates
x10 wl vdd vss cell_gates
x11 wl vdd vss cell_gates
x12 wl vdd vss cell_gates
x13 wl vdd vss cell_gates
x14 wl vdd vss cell_gates
x15 wl vdd vss cell_gates
x16 wl vdd vss cell_gates
cwire wl vss 8f
.ends

* the sixteen header slices of one segment
.subckt header_load hdr_b vvdd vdda vss
x1 hdr_b vvdd vdda hdr_slice
x2 hdr_b vvdd vdda hdr_slice
x3 hdr_b vvdd vdda hdr_slice
x4 hdr_b vvdd vdda hdr_slice
x5 hdr_b vvdd vdda hdr_slice
x6 hdr_b vvdd vdda hdr_slice
x7 hdr_b vvdd vdda hdr_slice
x8 hdr_b vvdd vdda hdr_slice
x9 hdr_b vvdd vdda hdr_slice
x10 hdr_b vvdd vdda hdr_slice
x11 hdr_b vvdd vdda hdr_slice
x12 hdr_b vvdd vdda hdr_slice
x13 hdr_b vvdd vdda hdr_slice
x14 hdr_b vvdd vdda hdr_slice
x15 hdr_b vvdd vdda hdr_slice
x16 hdr_b vvdd vdda hdr_slice
cwire hdr_b vss 10f
crail vvdd vss 150f
.ends

* pins: a read of word 0 at 1 ns, then of word 9 (segment 2, row 1) at 6 ns
vpclk pclk 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0)
vpa3 pa3 0 pwl(0 0 3.5n 0 3.55n {vdd})
vpa0 pa0 0 pwl(0 0 3.5n 0 3.55n {vdd})
vphigh phigh 0 {vdd}
vplow plow 0 0
vpawake pawake 0 0
xpclk pclk clk vbench vss pin_driver
xpce phigh ce vbench vss pin_driver
xpwe plow we vbench vss pin_driver
xpa3 pa3 pa3_pin vbench vss pin_driver
xpa2 plow pa2_pin vbench vss pin_driver
xpa1 plow pa1_pin vbench vss pin_driver
xpa0 pa0 pa0_pin vbench vss pin_driver
xpd plow dpin vbench vss pin_driver
xdawake pawake awake vbench vss pin_driver

* control
xctrl clk ce we pa3_pin pa2_pin pa1_pin pa0_pin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin dpin
+ a3 a2 a1 a0 act pch_b wlen sae wep
+ dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+ dwb15 dwb14 dwb13 dwb12 dwb11 dwb10 dwb9 dwb8 dwb7 dwb6 dwb5 dwb4 dwb3 dwb2 dwb1 dwb0 vdd vss ctrl
.ic v(xctrl.run)=0 v(xctrl.run_nb)={vdd} v(xctrl.armed)={vdd} v(xctrl.armed_b)=0
+ v(xctrl.k1)={vdd} v(xctrl.k3)={vdd} v(xctrl.k5)={vdd} v(xctrl.e1)={vdd} v(xctrl.e3)={vdd} v(xctrl.e5)={vdd} v(xctrl.end_b)={vdd}
+ v(xctrl.f2)={vdd} v(xctrl.done_b)={vdd} v(xctrl.w1)={vdd} v(xctrl.w3)={vdd} v(xctrl.w5)={vdd} v(xctrl.rep2_b)={vdd} v(xctrl.rbl)={vdd} v(xctrl.rep_b)={vdd}
+ v(xctrl.k2)=0 v(xctrl.k4)=0 v(xctrl.run_d1)=0 v(xctrl.e2)=0 v(xctrl.e4)=0 v(xctrl.e6)=0 v(xctrl.f1)=0 v(xctrl.f3)=0 v(xctrl.w2)=0 v(xctrl.w4)=0 v(xctrl.w6)=0 v(xctrl.rep)=0 v(xctrl.rc)={vdd}

* the columns on the other ctrl outputs, as gate area of the devices they drive, and the wire
.subckt data_load line vss
xn vss line vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
xload_pch vdd pch_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=32 m=1
xload_sae_n vss sae vss vss sg13_lv_nmos w=19.2u l=0.13u ng=16 m=1
xload_sae_p vdd sae vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=16 m=1
xload_wep_n vss wep vss vss sg13_lv_nmos w=21.6u l=0.13u ng=16 m=1
xload_wep_p vdd wep vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=16 m=1
cpch pch_b vss 10f
csae sae vss 10f
cwep wep vss 10f
cwlen wlen vss 10f
xdw15 dw15 vss data_load
xdw14 dw14 vss data_load
xdw13 dw13 vss data_load
xdw12 dw12 vss data_load
xdw11 dw11 vss data_load
xdw10 dw10 vss data_load
xdw9 dw9 vss data_load
xdw8 dw8 vss data_load
xdw7 dw7 vss data_load
xdw6 dw6 vss data_load
xdw5 dw5 vss data_load
xdw4 dw4 vss data_load
xdw3 dw3 vss data_load
xdw2 dw2 vss data_load
xdw1 dw1 vss data_load
xdw0 dw0 vss data_load
xdwb15 dwb15 vss data_load
xdwb14 dwb14 vss data_load
xdwb13 dwb13 vss data_load
xdwb12 dwb12 vss data_load
xdwb11 dwb11 vss data_load
xdwb10 dwb10 vss data_load
xdwb9 dwb9 vss data_load
xdwb8 dwb8 vss data_load
xdwb7 dwb7 vss data_load
xdwb6 dwb6 vss data_load
xdwb5 dwb5 vss data_load
xdwb4 dwb4 vss data_load
xdwb3 dwb3 vss data_load
xdwb2 dwb2 vss data_load
xdwb1 dwb1 vss data_load
xdwb0 dwb0 vss data_load

* decode
xpres a3 a2 act s3 s2 s1 s0 vdd vss predec
xprer a1 a0 act r3 r2 r1 r0 vdd vss predec
cs3 s3 vss 10f
cs2 s2 vss 10f
cs1 s1 vss 10f
cs0 s0 vss 10f
cr3 r3 vss 10f
cr2 r2 vss 10f
cr1 r1 vss 10f
cr0 r0 vss 10f

* segment control, rails start in retention
xseg3 s3 awake hdrb3 vvdd3 vret vdd vdda vss segctl
xseg2 s2 awake hdrb2 vvdd2 vret vdd vdda vss segctl
xseg1 s1 awake hdrb1 vvdd1 vret vdd vdda vss segctl
xseg0 s0 awake hdrb0 vvdd0 vret vdd vdda vss segctl
xhdr3 hdrb3 vvdd3 vdda vss header_load
xhdr2 hdrb2 vvdd2 vdda vss header_load
xhdr1 hdrb1 vvdd1 vdda vss header_load
xhdr0 hdrb0 vvdd0 vdda vss header_load
.ic v(vvdd3)={vret} v(vvdd2)={vret} v(vvdd1)={vret} v(vvdd0)={vret}

* retention hold: a sleeping segctl with its rail pulled 50 mV below VRET
xhold vss vss hdrb_hold vvdd_hold vret vdd vdda vss segctl
vhold vvdd_hold 0 {vret-0.05}

* wordline drivers, row n = 4 s + r
xwl15 s3 r3 wlen wl15 vdd vss wl_driver
xwl14 s3 r2 wlen wl14 vdd vss wl_driver
xwl13 s3 r1 wlen wl13 vdd vss wl_driver
xwl12 s3 r0 wlen wl12 vdd vss wl_driver
xwl11 s2 r3 wlen wl11 vdd vss wl_driver
xwl10 s2 r2 wlen wl10 vdd vss wl_driver
xwl9 s2 r1 wlen wl9 vdd vss wl_driver
xwl8 s2 r0 wlen wl8 vdd vss wl_driver
xwl7 s1 r3 wlen wl7 vdd vss wl_driver
xwl6 s1 r2 wlen wl6 vdd vss wl_driver
xwl5 s1 r1 wlen wl5 vdd vss wl_driver
xwl4 s1 r0 wlen wl4 vdd vss wl_driver
xwl3 s0 r3 wlen wl3 vdd vss wl_driver
xwl2 s0 r2 wlen wl2 vdd vss wl_driver
xwl1 s0 r1 wlen wl1 vdd vss wl_driver
xwl0 s0 r0 wlen wl0 vdd vss wl_driver
xrow15 wl15 vdd vss row_load
xrow14 wl14 vdd vss row_load
xrow13 wl13 vdd vss row_load
xrow12 wl12 vdd vss row_load
xrow11 wl11 vdd vss row_load
xrow10 wl10 vdd vss row_load
xrow9 wl9 vdd vss row_load
xrow8 wl8 vdd vss row_load
xrow7 wl7 vdd vss row_load
xrow6 wl6 vdd vss row_load
xrow5 wl5 vdd vss row_load
xrow4 wl4 vdd vss row_load
xrow3 wl3 vdd vss row_load
xrow2 wl2 vdd vss row_load
xrow1 wl1 vdd vss row_load
xrow0 wl0 vdd vss row_load

.control
save clk act a3 a0 s2 s0 hdrb2 xseg2.retg vvdd2 wlen wl9 wl8 wl10 wl11 wl1 wl5 wl13 wl0 hdrb3 hdrb1 hdrb0 i(vhold)
tran 10p 16n

let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let retlimit = retention+0.05
let failed = 0

* the measured access starts at the second CLK edge
meas tran t_clk when v(clk)=$&half rise=2
let t_window = t_clk + 3n

* start state: segment 2 held in retention, HDR_B and RETG split
let t_check = t_clk - 0.05n
meas tran hdrb_start find v(hdrb2) at=$&t_check
meas tran retg_start find v(xseg2.retg) at=$&t_check
meas tran vvdd_start find v(vvdd2) at=$&t_check
let start_ok = hdrb_start gt high and retg_start lt low and abs(vvdd_start - retention) lt 0.05
if start_ok eq 0
  echo "error: segment 2 is not held in retention at the start"
  let failed = 1
end

* address before ACT: both changing bits settle before the predecoders are enabled
let t_a3 = -1
let t_a0 = -1
let t_act = -1
meas tran t_a3 when v(a3)=$&half rise=1 from=$&t_clk
meas tran t_a0 when v(a0)=$&half rise=1 from=$&t_clk
meas tran t_act when v(act)=$&half rise=1 from=$&t_clk

* the segment and row of the last access get no select
meas tran s_stale max v(s0) from=$&t_clk to=$&t_window
meas tran wl_stale max v(wl0) from=$&t_clk to=$&t_window

* wake
let t_s = -1
let t_hdrb = -1
let t_retg_up = -1
let t_hdrb_down = -1
let t_vvdd = -1
meas tran t_s when v(s2)=$&half rise=1
meas tran t_hdrb when v(hdrb2)=$&half fall=1
meas tran t_retg_up when v(xseg2.retg)=$&high rise=1
meas tran t_hdrb_down when v(hdrb2)=$&high fall=1
meas tran t_vvdd when v(vvdd2)=$&high rise=1

* wordline
let t_wlen = -1
let t_wl = -1
let t_wl10 = -1
let t_wl90 = -1
meas tran t_wlen when v(wlen)=$&half rise=1 from=$&t_clk
meas tran t_wl when v(wl9)=$&half rise=1
meas tran t_wl10 when v(wl9)=$&low rise=1
meas tran t_wl90 when v(wl9)=$&high rise=1
meas tran wl_other_8 max v(wl8) from=$&t_clk
meas tran wl_other_10 max v(wl10) from=$&t_clk
meas tran wl_other_11 max v(wl11) from=$&t_clk
meas tran wl_other_1 max v(wl1) from=$&t_clk
meas tran wl_other_5 max v(wl5) from=$&t_clk
meas tran wl_other_13 max v(wl13) from=$&t_clk
meas tran hdrb_other_3 min v(hdrb3) from=$&t_clk to=$&t_window
meas tran hdrb_other_1 min v(hdrb1) from=$&t_clk to=$&t_window
meas tran hdrb_other_0 min v(hdrb0) from=$&t_clk to=$&t_window

* sleep
let t_hdrb_up = -1
let t_retg_down = -1
let t_retg_half = -1
let t_rail = -1
meas tran t_hdrb_up when v(hdrb2)=$&high rise=1
meas tran t_retg_down when v(xseg2.retg)=$&high fall=1
meas tran t_retg_half when v(xseg2.retg)=$&half fall=1
meas tran t_rail when v(vvdd2)=$&retlimit fall=1
let hold_current = -1
meas tran hold_current find i(vhold) at=15.9n
meas tran vvdd_end find v(vvdd2) at=15.9n

if t_a3 lt 0 or t_a0 lt 0 or t_act lt 0
  echo "error: an address or ACT edge is missing"
  let failed = 1
end
if t_s lt 0 or t_hdrb lt 0 or t_retg_up lt 0 or t_hdrb_down lt 0 or t_vvdd lt 0
  echo "error: a wake edge is missing"
  let failed = 1
end
if t_wlen lt 0 or t_wl lt 0 or t_wl10 lt 0 or t_wl90 lt 0
  echo "error: the wordline edge is missing"
  let failed = 1
end
if t_hdrb_up lt 0 or t_retg_down lt 0 or t_retg_half lt 0 or t_rail lt 0 or hold_current lt 0
  echo "error: the segment did not return to retention"
  let failed = 1
end
if failed ne 0
  quit 1
end

let address_to_act_ps = (t_act - max(t_a3, t_a0))*1e12
let stale_select_mv = 1000*max(s_stale, wl_stale)
let act_to_s_ps = (t_s - t_act)*1e12
let s_to_hdrb_ps = (t_hdrb - t_s)*1e12
let bbm_wake_ps = (t_hdrb_down - t_retg_up)*1e12
let bbm_sleep_ps = (t_retg_down - t_hdrb_up)*1e12
let wlen_to_wl_ps = (t_wl - t_wlen)*1e12
let wl_rise_ps = (t_wl90 - t_wl10)*1e12
let hdrb_to_vvdd_ps = (t_vvdd - t_hdrb)*1e12
let wake_margin_ps = (t_wl - t_vvdd)*1e12
let wl_off_max_mv = 1000*max(max(max(wl_other_8, wl_other_10), max(wl_other_11, wl_other_1)), max(wl_other_5, wl_other_13))
let hdrb_off_min_pct = 100*min(min(hdrb_other_3, hdrb_other_1), hdrb_other_0)/supply
let retention_settle_ns = (t_rail - t_retg_half)*1e9
let retention_end_mv = 1000*(vvdd_end - retention)
let retention_hold_ua = 1e6*hold_current
echo "address_to_act_ps = $&address_to_act_ps"
echo "stale_select_mv = $&stale_select_mv"
echo "act_to_s_ps = $&act_to_s_ps"
echo "s_to_hdrb_ps = $&s_to_hdrb_ps"
echo "bbm_wake_ps = $&bbm_wake_ps"
echo "bbm_sleep_ps = $&bbm_sleep_ps"
echo "wlen_to_wl_ps = $&wlen_to_wl_ps"
echo "wl_rise_ps = $&wl_rise_ps"
echo "hdrb_to_vvdd_ps = $&hdrb_to_vvdd_ps"
echo "wake_margin_ps = $&wake_margin_ps"
echo "wl_off_max_mv = $&wl_off_max_mv"
echo "hdrb_off_min_pct = $&hdrb_off_min_pct"
echo "retention_settle_ns = $&retention_settle_ns"
echo "retention_end_mv = $&retention_end_mv"
echo "retention_hold_ua = $&retention_hold_ua"
.endc

.end
