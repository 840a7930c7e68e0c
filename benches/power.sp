linebuf power: 100 MHz, each word written and read back, data alternating, 10 fF on each output, keepalive on transistors
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/sense_amp.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/dout.spice
.include ../build/netlist/predec.spice
.include ../build/netlist/wl_driver.spice
.include ../build/netlist/segctl.spice
.include ../build/netlist/ctrl.spice
.include ../spice/column.spice
.include ../spice/linebuf.spice
.include sg13g2_stdcell.spice
.include ../build/netlist/keepalive.spice
.include pins.spice
.include start_state.ic

.param vdd=1.2 vret=0.65
.option reltol=1e-3

* supplies
vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
* the retention regulator's output impedance, which takes the charge of each rail going to sleep
vret VRET_SOURCE 0 {vret}
rvret VRET_SOURCE VRET 100
* keepalive on a source of its own, so that its share is printed
vkeepalive VDD_KEEPALIVE 0 {vdd}
vbench VBENCH 0 {vdd}

* stimulus
.include stimulus/power.spice
xpins clk_in ce_in we_in a3_in a2_in a1_in a0_in d15_in d14_in d13_in d12_in d11_in d10_in
+ d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in sleep_in
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SLEEP VBENCH 0 macro_pins

* macro, 10 fF on each output, with keepalive as routed (the kit's standard-cell transistors and
* its extracted wiring) in place of its co-simulation, so that its power is counted
xdut CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 SLEEP AWAKE3 AWAKE2 AWAKE1 AWAKE0 VDD VDDA VRET 0 linebuf_core
xkeepalive CLK SLEEP CE A3 A2 AWAKE3 AWAKE2 AWAKE1 AWAKE0 VDD_KEEPALIVE 0 keepalive
cq15 Q15 0 10f
cq14 Q14 0 10f
cq13 Q13 0 10f
cq12 Q12 0 10f
cq11 Q11 0 10f
cq10 Q10 0 10f
cq9 Q9 0 10f
cq8 Q8 0 10f
cq7 Q7 0 10f
cq6 Q6 0 10f
cq5 Q5 0 10f
cq4 Q4 0 10f
cq3 Q3 0 10f
cq2 Q2 0 10f
cq1 Q1 0 10f
cq0 Q0 0 10f

.control
save v(mark) v(VDD) v(VDDA) v(VRET) v(VDD_KEEPALIVE) i(vdd) i(vdda) i(vret) i(vkeepalive)
tran 100p 370n uic

meas tran window_start when v(mark)=0.5 rise=1
meas tran window_stop when v(mark)=0.5 fall=1

let supply_vdd = -v(VDD) * i(vdd)
let supply_vdda = -v(VDDA) * i(vdda)
let supply_vret = -v(VRET) * i(vret)
let supply_keepalive = -v(VDD_KEEPALIVE) * i(vkeepalive)
meas tran power_vdd avg supply_vdd from=$&window_start to=$&window_stop
meas tran power_vdda avg supply_vdda from=$&window_start to=$&window_stop
meas tran power_vret avg supply_vret from=$&window_start to=$&window_stop
meas tran power_keepalive avg supply_keepalive from=$&window_start to=$&window_stop

* power that VRET sinks is not counted as a credit
let total = 1000 * (power_vdd + power_vdda + power_keepalive + (power_vret + abs(power_vret)) / 2)
let keepalive_share = 1000 * power_keepalive
let window = 1e9 * (window_stop - window_start)
echo "power_mw = $&total"
echo "power_keepalive_mw = $&keepalive_share"
echo "window_ns = $&window"
.endc
.include start_check.spice
.end
