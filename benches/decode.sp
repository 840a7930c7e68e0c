linebuf decode: captured address and ACT to segment header and wordline

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vret=0.65
.csparam supply={vdd}
.csparam retention={vret}
.include ../build/netlist/predec.spice
.include ../build/netlist/wl_driver.spice
.include ../build/netlist/segctl.spice
.include ../build/netlist/hdr_slice.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vret vret 0 {vret}
vss vss 0 0

* ctrl output stage stand-in: two kit inverters after each PWL edge
.subckt driver in out vdd vss wp1=0.6u wn1=0.3u wp=1u wn=0.5u
xp1 mid in vdd vdd sg13_lv_pmos w={wp1} l=0.13u ng=1 m=1
xn1 mid in vss vss sg13_lv_nmos w={wn1} l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

* one bitcell's pass gates as drawn in bitcell.sch, one side storing 0 and one storing 1
.subckt cell_gates wl vdd vss
xzero vss wl vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1
xone vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1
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

* captured address 1001 (segment 2, row 9) after 0000, ACT 50 ps behind it
vpa3 pa3 0 pwl 0 0 1n 0 1.03n {vdd}
vpa2 pa2 0 0
vpa1 pa1 0 0
vpa0 pa0 0 pwl 0 0 1n 0 1.03n {vdd}
vpact pact 0 pwl 0 0 1.05n 0 1.08n {vdd} 3.05n {vdd} 3.08n 0
vpwlen pwlen 0 pwl 0 0 1.55n 0 1.58n {vdd} 2.35n {vdd} 2.38n 0
vpawake pawake 0 0

xda3 pa3 a3 vdd vss driver wp=1.2u wn=0.6u
xda2 pa2 a2 vdd vss driver wp=1.2u wn=0.6u
xda1 pa1 a1 vdd vss driver wp=1.2u wn=0.6u
xda0 pa0 a0 vdd vss driver wp=1.2u wn=0.6u
xdact pact act vdd vss driver wp1=1.2u wn1=0.6u wp=4u wn=2u
xdwlen pwlen wlen vdd vss driver wp1=2u wn1=1u wp=8u wn=4u
xdawake pawake awake vdd vss driver wp=1u wn=0.5u
cact act vss 10f
cwlen wlen vss 10f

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
save act s2 hdrb2 xseg2.retg vvdd2 wlen wl9 wl8 wl10 wl11 wl1 wl5 wl13 hdrb3 hdrb1 hdrb0 i(vhold)
tran 2p 14n

let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let retlimit = retention+0.05
let failed = 0

* start state: segment 2 held in retention, HDR_B and RETG split
meas tran hdrb_start find v(hdrb2) at=0.95n
meas tran retg_start find v(xseg2.retg) at=0.95n
meas tran vvdd_start find v(vvdd2) at=0.95n
let start_ok = hdrb_start gt high and retg_start lt low and abs(vvdd_start - retention) lt 0.05
if start_ok eq 0
  echo "error: segment 2 is not held in retention at the start"
  let failed = 1
end

* wake
let t_act = -1
let t_s = -1
let t_hdrb = -1
let t_retg_up = -1
let t_hdrb_down = -1
let t_vvdd = -1
meas tran t_act when v(act)=$&half rise=1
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
meas tran t_wlen when v(wlen)=$&half rise=1
meas tran t_wl when v(wl9)=$&half rise=1
meas tran t_wl10 when v(wl9)=$&low rise=1
meas tran t_wl90 when v(wl9)=$&high rise=1
meas tran wl_other_8 max v(wl8)
meas tran wl_other_10 max v(wl10)
meas tran wl_other_11 max v(wl11)
meas tran wl_other_1 max v(wl1)
meas tran wl_other_5 max v(wl5)
meas tran wl_other_13 max v(wl13)
meas tran hdrb_other_3 min v(hdrb3)
meas tran hdrb_other_1 min v(hdrb1)
meas tran hdrb_other_0 min v(hdrb0)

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
meas tran hold_current find i(vhold) at=13.9n
meas tran vvdd_end find v(vvdd2) at=13.9n

if t_act lt 0 or t_s lt 0 or t_hdrb lt 0 or t_retg_up lt 0 or t_hdrb_down lt 0 or t_vvdd lt 0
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

if failed eq 0
  let act_to_s_ps = (t_s - t_act)*1e12
  let s_to_hdrb_ps = (t_hdrb - t_s)*1e12
  let bbm_wake_ps = (t_hdrb_down - t_retg_up)*1e12
  let bbm_sleep_ps = (t_retg_down - t_hdrb_up)*1e12
  let wlen_to_wl_ps = (t_wl - t_wlen)*1e12
  let wl_rise_ps = (t_wl90 - t_wl10)*1e12
  let hdrb_to_vvdd_ps = (t_vvdd - t_hdrb)*1e12
  let wl_off_max_mv = 1000*max(max(max(wl_other_8, wl_other_10), max(wl_other_11, wl_other_1)), max(wl_other_5, wl_other_13))
  let hdrb_off_min_pct = 100*min(min(hdrb_other_3, hdrb_other_1), hdrb_other_0)/supply
  let retention_settle_ns = (t_rail - t_retg_half)*1e9
  let retention_end_mv = 1000*(vvdd_end - retention)
  let retention_hold_ua = 1e6*hold_current
  echo "act_to_s_ps = $&act_to_s_ps"
  echo "s_to_hdrb_ps = $&s_to_hdrb_ps"
  echo "bbm_wake_ps = $&bbm_wake_ps"
  echo "bbm_sleep_ps = $&bbm_sleep_ps"
  echo "wlen_to_wl_ps = $&wlen_to_wl_ps"
  echo "wl_rise_ps = $&wl_rise_ps"
  echo "hdrb_to_vvdd_ps = $&hdrb_to_vvdd_ps"
  echo "wl_off_max_mv = $&wl_off_max_mv"
  echo "hdrb_off_min_pct = $&hdrb_off_min_pct"
  echo "retention_settle_ns = $&retention_settle_ns"
  echo "retention_end_mv = $&retention_end_mv"
  echo "retention_hold_ua = $&retention_hold_ua"
end
.endc

.end
