linebuf leak: cell-supply current with all four segments awake and in retention, clock stopped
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
vbench VBENCH 0 {vdd}

* stimulus
.include stimulus/leak.spice
xpins clk_in ce_in we_in a3_in a2_in a1_in a0_in d15_in d14_in d13_in d12_in d11_in d10_in
+ d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in sleep_in
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SLEEP VBENCH 0 macro_pins

* macro, 10 fF on each output
xdut CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 SLEEP VDD VDDA VRET 0 linebuf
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
save v(mark) v(VRET) v(xdut.VVDD3) v(xdut.VVDD2) v(xdut.VVDD1) v(xdut.VVDD0) i(vdd) i(vdda) i(vret)
* the keepalive bridges would cut trtol to 1, and the time step with it
set xtrtol=7
tran 100p 235n uic

meas tran active_start when v(mark)=0.5 rise=1
meas tran active_stop when v(mark)=0.5 fall=1
meas tran retention_start when v(mark)=0.5 rise=2
meas tran retention_stop when v(mark)=0.5 fall=2

* supply currents, positive when the pin sources current
let source_vdd = -i(vdd)
let source_vdda = -i(vdda)
let source_vret = -i(vret)
meas tran vdd_active avg source_vdd from=$&active_start to=$&active_stop
meas tran vdda_active avg source_vdda from=$&active_start to=$&active_stop
meas tran vret_active avg source_vret from=$&active_start to=$&active_stop
meas tran vdd_retention avg source_vdd from=$&retention_start to=$&retention_stop
meas tran vdda_retention avg source_vdda from=$&retention_start to=$&retention_stop
meas tran vret_retention avg source_vret from=$&retention_start to=$&retention_stop

* a VRET pin that sinks current earns no credit
let active = vdda_active + (vret_active + abs(vret_active)) / 2
let retention = vdda_retention + (vret_retention + abs(vret_retention)) / 2
let ratio = 100 * retention / active

let offset3 = abs(v(xdut.VVDD3) - v(VRET))
let offset2 = abs(v(xdut.VVDD2) - v(VRET))
let offset1 = abs(v(xdut.VVDD1) - v(VRET))
let offset0 = abs(v(xdut.VVDD0) - v(VRET))
meas tran rail3 max offset3 from=$&retention_start to=$&retention_stop
meas tran rail2 max offset2 from=$&retention_start to=$&retention_stop
meas tran rail1 max offset1 from=$&retention_start to=$&retention_stop
meas tran rail0 max offset0 from=$&retention_start to=$&retention_stop
let rail = 1000 * vecmax(vecmax(rail3, rail2), vecmax(rail1, rail0))

* the macro by supply, VDD carrying the bitlines and the periphery
let total_active = vdd_active + active
let total_retention = vdd_retention + retention
let total_ratio = 100 * total_retention / total_active

* what VRET takes from the rails as they go to sleep, SLEEP high to the retention window
let sink_vret = (i(vret) + abs(i(vret))) / 2
meas tran vret_sink_peak max sink_vret from=$&active_stop to=$&retention_start
meas tran vret_sink_charge integ sink_vret from=$&active_stop to=$&retention_start

let ua = 1e6
let print_active = active * ua
let print_retention = retention * ua
echo "ratio_pct = $&ratio"
echo "active_ua = $&print_active"
echo "retention_ua = $&print_retention"
let print_vdd_active = vdd_active * ua
let print_vdda_active = vdda_active * ua
let print_vret_active = vret_active * ua
let print_vdd_retention = vdd_retention * ua
let print_vdda_retention = vdda_retention * ua
let print_vret_retention = vret_retention * ua
echo "vdd_active_ua = $&print_vdd_active"
echo "vdda_active_ua = $&print_vdda_active"
echo "vret_active_ua = $&print_vret_active"
echo "vdd_retention_ua = $&print_vdd_retention"
echo "vdda_retention_ua = $&print_vdda_retention"
echo "vret_retention_ua = $&print_vret_retention"
echo "rail_offset_mv = $&rail"
let print_total_active = total_active * ua
let print_total_retention = total_retention * ua
let print_sink_peak = vret_sink_peak * ua
let print_sink_charge = vret_sink_charge * 1e15
echo "total_active_ua = $&print_total_active"
echo "total_retention_ua = $&print_total_retention"
echo "total_ratio_pct = $&total_ratio"
echo "vret_sink_peak_ua = $&print_sink_peak"
echo "vret_sink_fc = $&print_sink_charge"
.endc
.include start_check.spice
.end
