linebuf keep-alive: co-simulated counters driving four segment controls

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vret=0.65
.csparam supply={vdd}
.csparam retention={vret}
.include ../build/netlist/segctl.spice
.include ../build/netlist/hdr_slice.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vret vret 0 {vret}
vss vss 0 0

.subckt driver in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

* clock source gated by RUN, so the clock can stop low
.subckt clock_gate in run out vdd vss
xpa mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xpb mid run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xna mid in tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xnb tail run vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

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

* 100 MHz clock, rising at 10 ns + k 10 ns, stopped low after the 210 ns edge
vpclk pclk 0 pulse(0 {vdd} 9.985n 30p 30p 4.97n 10n)
vprun prun 0 pwl 0 {vdd} 213n {vdd} 213.03n 0
xclock pclk prun clk vdd vss clock_gate

* SLEEP through power-up, a clearing pulse at 175 ns, and again at 300 ns
vpsleep psleep 0 pwl 0 {vdd} 15n {vdd} 15.03n 0 175n 0 175.03n {vdd} 185n {vdd} 185.03n 0 300n 0 300.03n {vdd}
xsleep psleep sleep vdd vss driver

* accesses: segment 2 at 20 ns, segment 1 at 40 and 60 ns, segment 3 at 150 ns, segment 0 at 200 ns
vpce pce 0 pwl 0 0 15n 0 15.03n {vdd} 25n {vdd} 25.03n 0
+ 35n 0 35.03n {vdd} 65n {vdd} 65.03n 0 145n 0 145.03n {vdd} 155n {vdd} 155.03n 0
+ 195n 0 195.03n {vdd} 205n {vdd} 205.03n 0
vpa3 pa3 0 pwl 0 0 15n 0 15.03n {vdd} 25n {vdd} 25.03n 0 145n 0 145.03n {vdd} 155n {vdd} 155.03n 0
vpa2 pa2 0 pwl 0 0 35n 0 35.03n {vdd} 65n {vdd} 65.03n 0 145n 0 145.03n {vdd} 155n {vdd} 155.03n 0
xce pce ce vdd vss driver
xa3 pa3 a3 vdd vss driver
xa2 pa2 a2 vdd vss driver
cclk clk vss 10f
csleep sleep vss 10f
cce ce vss 10f
ca3 a3 vss 10f
ca2 a2 vss 10f

* keepalive in Icarus, with the routed block's clock to awake at the corner's supply, as in the
* top level
.include $ROOT/build/netlist/keepalive_delay.spice
.model keepalive_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model keepalive_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model keepalive_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/keepalive_cosim.vvp"]
+ delay={vdd < 1.14 ? keepalive_clk_awake_slow : (vdd > 1.26 ? keepalive_clk_awake_fast : keepalive_clk_awake_typical)}
akeepalive_in [clk sleep ce a3 a2] [clock_d sleep_d enable_d segment1_d segment0_d] keepalive_in
akeepalive [clock_d sleep_d enable_d segment1_d segment0_d] [awake3_d awake2_d awake1_d awake0_d] keepalive_logic
akeepalive_out [awake3_d awake2_d awake1_d awake0_d] [awake3 awake2 awake1 awake0] keepalive_out

* select held low, so each header follows AWAKE alone
xsel vss sel vdd vss driver
xseg3 sel awake3 hdrb3 vvdd3 vret vdd vdda vss segctl
xseg2 sel awake2 hdrb2 vvdd2 vret vdd vdda vss segctl
xseg1 sel awake1 hdrb1 vvdd1 vret vdd vdda vss segctl
xseg0 sel awake0 hdrb0 vvdd0 vret vdd vdda vss segctl
xhdr3 hdrb3 vvdd3 vdda vss header_load
xhdr2 hdrb2 vvdd2 vdda vss header_load
xhdr1 hdrb1 vvdd1 vdda vss header_load
xhdr0 hdrb0 vvdd0 vdda vss header_load
.ic v(vvdd3)={vret} v(vvdd2)={vret} v(vvdd1)={vret} v(vvdd0)={vret}

.control
save clk sleep awake3 awake2 awake1 awake0 hdrb3 hdrb2 hdrb1 hdrb0 vvdd3 vvdd2 vvdd1 vvdd0
save xseg3.retg xseg2.retg xseg1.retg xseg0.retg
tran 20p 320n

let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let period = 10e-9
let retlimit = retention+0.05
let failed = 0

* every segment held in retention before the first access
meas tran hdrb3_start find v(hdrb3) at=19.9n
meas tran retg3_start find v(xseg3.retg) at=19.9n
meas tran vvdd3_start find v(vvdd3) at=19.9n
meas tran hdrb2_start find v(hdrb2) at=19.9n
meas tran retg2_start find v(xseg2.retg) at=19.9n
meas tran vvdd2_start find v(vvdd2) at=19.9n
meas tran hdrb1_start find v(hdrb1) at=19.9n
meas tran retg1_start find v(xseg1.retg) at=19.9n
meas tran vvdd1_start find v(vvdd1) at=19.9n
meas tran hdrb0_start find v(hdrb0) at=19.9n
meas tran retg0_start find v(xseg0.retg) at=19.9n
meas tran vvdd0_start find v(vvdd0) at=19.9n
let start_ok = 1
if hdrb3_start lt high or retg3_start gt low or abs(vvdd3_start - retention) gt 0.05
  let start_ok = 0
end
if hdrb2_start lt high or retg2_start gt low or abs(vvdd2_start - retention) gt 0.05
  let start_ok = 0
end
if hdrb1_start lt high or retg1_start gt low or abs(vvdd1_start - retention) gt 0.05
  let start_ok = 0
end
if hdrb0_start lt high or retg0_start gt low or abs(vvdd0_start - retention) gt 0.05
  let start_ok = 0
end
if start_ok eq 0
  echo "error: a segment is not held in retention before the first access"
  let failed = 1
end

let t_clk = -1
let t_aw2_up = -1
let t_aw2_down = -1
let t_hdr2_down = -1
let t_hdr2_up = -1
let t_aw1_up = -1
let t_aw1_down = -1
let t_sleep = -1
let t_aw3_down = -1
let t_hdr3_up = -1
let t_aw0_up = -1
let t_aw0_down = -1
let t_rail2 = -1
let aw3_after_clear = -1
let t_hdr0_down = -1
let t_hdr0_up = -1
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_aw2_up when v(awake2)=$&half rise=1
meas tran t_aw2_down when v(awake2)=$&half fall=1
meas tran t_hdr2_down when v(hdrb2)=$&half fall=1
meas tran t_hdr2_up when v(hdrb2)=$&half rise=1
meas tran t_aw1_up when v(awake1)=$&half rise=1
meas tran t_aw1_down when v(awake1)=$&half fall=1
meas tran t_sleep when v(sleep)=$&half rise=1 td=100n
meas tran t_aw3_down when v(awake3)=$&half fall=1
meas tran t_hdr3_up when v(hdrb3)=$&high rise=1 td=160n
meas tran t_aw0_up when v(awake0)=$&half rise=1
meas tran t_aw0_down when v(awake0)=$&half fall=1
meas tran t_rail2 when v(vvdd2)=$&retlimit fall=1 td=90n
meas tran aw3_after_clear max v(awake3) from=186n to=320n
meas tran t_hdr0_down when v(hdrb0)=$&half fall=1
meas tran t_hdr0_up when v(hdrb0)=$&half rise=1

if t_clk lt 0 or t_aw2_up lt 0 or t_aw2_down lt 0 or t_hdr2_down lt 0 or t_hdr2_up lt 0
  echo "error: segment 2 did not wake and sleep"
  let failed = 1
end
if t_aw1_up lt 0 or t_aw1_down lt 0
  echo "error: segment 1 did not wake and sleep"
  let failed = 1
end
if t_sleep lt 0 or t_aw3_down lt 0 or t_hdr3_up lt 0
  echo "error: SLEEP did not clear segment 3"
  let failed = 1
end
if t_aw0_up lt 0 or t_aw0_down lt 0 or t_rail2 lt 0 or aw3_after_clear lt 0 or t_hdr0_down lt 0 or t_hdr0_up lt 0
  echo "error: segment 0 or the rail of segment 2 is missing an edge"
  let failed = 1
end

if failed eq 0
  let awake_delay_ps = (t_aw2_up - t_clk)*1e12
  let hold_cycles = (t_aw2_down - t_aw2_up)/period
  let header_hold_cycles = (t_hdr2_up - t_hdr2_down)/period
  let reload_hold_cycles = (t_aw1_down - t_aw1_up)/period
  let sleep_clear_ps = (t_aw3_down - t_sleep)*1e12
  let sleep_to_header_off_ps = (t_hdr3_up - t_sleep)*1e12
  let awake_after_clear_mv = 1000*aw3_after_clear
  let stopped_hold_cycles = (t_aw0_down - t_aw0_up)/period
  let stopped_header_cycles = (t_hdr0_up - t_hdr0_down)/period
  let rail_return_ns = (t_rail2 - t_hdr2_up)*1e9
  echo "awake_delay_ps = $&awake_delay_ps"
  echo "hold_cycles = $&hold_cycles"
  echo "header_hold_cycles = $&header_hold_cycles"
  echo "reload_hold_cycles = $&reload_hold_cycles"
  echo "sleep_clear_ps = $&sleep_clear_ps"
  echo "sleep_to_header_off_ps = $&sleep_to_header_off_ps"
  echo "awake_after_clear_mv = $&awake_after_clear_mv"
  echo "stopped_hold_cycles = $&stopped_hold_cycles"
  echo "stopped_header_cycles = $&stopped_header_cycles"
  echo "rail_return_ns = $&rail_return_ns"
end
.endc

.end
