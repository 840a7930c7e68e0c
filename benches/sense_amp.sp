linebuf sense amplifier and output latch on the column: a cell discharges the floating bitlines, SAE to Q
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/sense_amp.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/dout.spice
.include ../build/netlist/wl_driver.spice
.include ../spice/column.spice

.param vdd=1.2
.param tedge=50p
* WLEN to SAE at the driver inputs, close to what ctrl gives at tt
.param tsense=0.2n

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vss VSS 0 0

* two kit inverters after each PWL edge
.subckt driver in out vdd vss wn1=0.3u wp1=0.45u wn=0.3u wp=0.45u
xn1 mid in vss vss sg13_lv_nmos w={wn1} l=0.13u ng=1 m=1
xp1 mid in vdd vdd sg13_lv_pmos w={wp1} l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

* the pass gates of the other 15 columns on a row, one side at 0 and one at VDD, and the wire
.subckt row_load wl vdd vss
xg1 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg2 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg3 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg4 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg5 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg6 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg7 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg8 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg9 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg10 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg11 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg12 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg13 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg14 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg15 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg16 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg17 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg18 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg19 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg20 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg21 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg22 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg23 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg24 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg25 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg26 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg27 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg28 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg29 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xg30 vdd wl vdd vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
cwire wl vss 8f
.ends

* column with all four segments awake, rows 14 and 15 read
xcolumn WL15 WL14 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VVDD3 VVDD2 VVDD1 VVDD0 PCH_B SAE WEP DW DWB SO SOB BL BLB VDD VDDA VSS column
xdout SO SOB Q VDD VSS dout
cq Q VSS 10f

* wordlines through their wl_driver, row 15 on the first read and row 14 on the next two
xwl15 S R15 WLEN WL15 VDD VSS wl_driver
xwl14 S R14 WLEN WL14 VDD VSS wl_driver
xrow15 WL15 VDD VSS row_load
xrow14 WL14 VDD VSS row_load

* control lines, each from a one-sixteenth share of the ctrl driver and its wire
vs s_in 0 {vdd}
xds s_in S VDD VSS driver wn=0.6u wp=1.8u
vr15 r15_in 0 pwl(0 {vdd} 3n {vdd} {3n+tedge} 0)
vr14 r14_in 0 pwl(0 0 3n 0 {3n+tedge} {vdd})
xdr15 r15_in R15 VDD VSS driver wn=0.6u wp=1.8u
xdr14 r14_in R14 VDD VSS driver wn=0.6u wp=1.8u
cs S VSS 10f
cr15 R15 VSS 10f
cr14 R14 VSS 10f

* precharge off at 1, 5 and 9 ns, WLEN 0.1 ns later, SAE tsense after WLEN, SAE high 1.2 ns
.param tpch=1n tcycle=4n
.param twl={tpch+0.1n} tsae={tpch+0.1n+tsense} tclose={tpch+0.1n+tsense+0.05n} tend={tpch+0.1n+tsense+1.2n}
vpch pch_in 0 pwl(0 0 {tpch} 0 {tpch+tedge} {vdd} {tend} {vdd} {tend+tedge} 0
+ {tpch+tcycle} 0 {tpch+tcycle+tedge} {vdd} {tend+tcycle} {vdd} {tend+tcycle+tedge} 0
+ {tpch+2*tcycle} 0 {tpch+2*tcycle+tedge} {vdd} {tend+2*tcycle} {vdd} {tend+2*tcycle+tedge} 0)
xdpch pch_in PCH_B VDD VSS driver wn=0.2u wp=0.3u
cpch PCH_B VSS 0.6f
vwlen wlen_in 0 pwl(0 0 {twl} 0 {twl+tedge} {vdd} {tclose} {vdd} {tclose+tedge} 0
+ {twl+tcycle} 0 {twl+tcycle+tedge} {vdd} {tclose+tcycle} {vdd} {tclose+tcycle+tedge} 0
+ {twl+2*tcycle} 0 {twl+2*tcycle+tedge} {vdd} {tclose+2*tcycle} {vdd} {tclose+2*tcycle+tedge} 0)
xdwlen wlen_in WLEN VDD VSS driver wn1=0.4u wp1=0.6u wn=0.5u wp=0.75u
cwlen WLEN VSS 1.2f
vsae sae_in 0 pwl(0 0 {tsae} 0 {tsae+tedge} {vdd} {tend} {vdd} {tend+tedge} 0
+ {tsae+tcycle} 0 {tsae+tcycle+tedge} {vdd} {tend+tcycle} {vdd} {tend+tcycle+tedge} 0
+ {tsae+2*tcycle} 0 {tsae+2*tcycle+tedge} {vdd} {tend+2*tcycle} {vdd} {tend+2*tcycle+tedge} 0)
xdsae sae_in SAE VDD VSS driver wn=0.2u wp=0.3u
csae SAE VSS 0.6f

* no write: WEP, DW and DWB held low by their drivers
vwrite write_in 0 0
xdwep write_in WEP VDD VSS driver wn=0.15u wp=0.15u
xddw write_in DW VDD VSS driver
xddwb write_in DWB VDD VSS driver

* rows alternate, row 15 holds 1 and row 14 holds 0, Q starts at 0
.ic v(xcolumn.xcell0.Q)={vdd} v(xcolumn.xcell0.QB)=0 v(xcolumn.xcell1.Q)=0 v(xcolumn.xcell1.QB)={vdd}
+ v(xcolumn.xcell2.Q)={vdd} v(xcolumn.xcell2.QB)=0 v(xcolumn.xcell3.Q)=0 v(xcolumn.xcell3.QB)={vdd}
+ v(xcolumn.xcell4.Q)={vdd} v(xcolumn.xcell4.QB)=0 v(xcolumn.xcell5.Q)=0 v(xcolumn.xcell5.QB)={vdd}
+ v(xcolumn.xcell6.Q)={vdd} v(xcolumn.xcell6.QB)=0 v(xcolumn.xcell7.Q)=0 v(xcolumn.xcell7.QB)={vdd}
+ v(xcolumn.xcell8.Q)={vdd} v(xcolumn.xcell8.QB)=0 v(xcolumn.xcell9.Q)=0 v(xcolumn.xcell9.QB)={vdd}
+ v(xcolumn.xcell10.Q)={vdd} v(xcolumn.xcell10.QB)=0 v(xcolumn.xcell11.Q)=0 v(xcolumn.xcell11.QB)={vdd}
+ v(xcolumn.xcell12.Q)={vdd} v(xcolumn.xcell12.QB)=0 v(xcolumn.xcell13.Q)=0 v(xcolumn.xcell13.QB)={vdd}
+ v(xcolumn.xcell14.Q)=0 v(xcolumn.xcell14.QB)={vdd} v(xcolumn.xcell15.Q)={vdd} v(xcolumn.xcell15.QB)=0
+ v(Q)=0 v(xdout.QB)={vdd} v(BL)={vdd} v(BLB)={vdd}
.option method=gear reltol=1e-4

.control
save v(VDD) v(SAE) v(WL15) v(WL14) v(BL) v(BLB) v(SO) v(SOB) v(Q) v(xdout.QB)
+ v(xcolumn.xcell14.Q) v(xcolumn.xcell14.QB) v(xcolumn.xcell15.Q) v(xcolumn.xcell15.QB)
tran 2p 13n uic

meas tran supply find v(VDD) at=0.5n
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply
let dbl = v(BL) - v(BLB)
let dso = abs(v(SO) - v(SOB))
let dlatch = abs(v(Q) - v(xdout.QB))
let cell15 = v(xcolumn.xcell15.Q) - v(xcolumn.xcell15.QB)
let cell14 = v(xcolumn.xcell14.QB) - v(xcolumn.xcell14.Q)

* every result starts failed, since a failed meas keeps its old value
let tsae1 = -1
let twl1 = -1
let twloff1 = -1
let tq1 = -1
let tsae2 = -1
let twl2 = -1
let twloff2 = -1
let tq0 = -1
let tsae3 = -1

* output latch and both read cells set before the first read
meas tran latch0 find dlatch at=0.9n
meas tran keep15 find cell15 at=0.9n
meas tran keep14 find cell14 at=0.9n

* read of 1 from row 15
meas tran twl1 when v(WL15)=$&half rise=1
meas tran tsae1 when v(SAE)=$&half rise=1
meas tran twloff1 when v(WL15)=$&half fall=1
meas tran dv1 find dbl at=$&tsae1
meas tran blsae1 find v(BL) at=$&tsae1
meas tran tq1 when v(Q)=$&high rise=1 from=$&tsae1
let tcheck = tsae1 + 0.9n
meas tran so1 find dso at=$&tcheck
let tcheck = tsae1 + 0.8n
meas tran bl1 min v(BL) from=$&tsae1 to=$&tcheck

* read of 0 from row 14
meas tran twl2 when v(WL14)=$&half rise=1
meas tran tsae2 when v(SAE)=$&half rise=2
meas tran twloff2 when v(WL14)=$&half fall=1
meas tran dv2 find dbl at=$&tsae2
meas tran blbsae2 find v(BLB) at=$&tsae2
meas tran tq0 when v(Q)=$&low fall=1 from=$&tsae2
let tcheck = tsae2 + 0.9n
meas tran so2 find dso at=$&tcheck
let tcheck = tsae2 + 0.8n
meas tran blb2 min v(BLB) from=$&tsae2 to=$&tcheck

* the same 0 again, Q must not move
meas tran tsae3 when v(SAE)=$&half rise=3
let tcheck = tsae3 + 1n
meas tran qpeak max v(Q) from=$&tsae3 to=$&tcheck

* read cells still hold their data at the end
meas tran end15 find cell15 at=12.9n
meas tran end14 find cell14 at=12.9n

if tsae1 < 0 or twl1 < 0 or twloff1 < 0 or tq1 < 0 or tsae2 < 0 or twl2 < 0 or twloff2 < 0 or tq0 < 0 or tsae3 < 0
  echo "sense_amp: an SAE, wordline or Q edge is missing"
  quit 1
end

let dv_read1_mv = 1000 * dv1
let dv_read0_mv = -1000 * dv2
let wl_to_sae_ps = 1e12 * max(tsae1 - twl1, tsae2 - twl2)
let wl_close_ps = 1e12 * max(twloff1 - tsae1, twloff2 - tsae2)
let kickback_mv = 1000 * max(blsae1 - bl1, blbsae2 - blb2)
let start_split_pct = 100 * min(latch0, min(keep15, keep14)) / supply
let so_split_pct = 100 * min(so1, so2) / supply
let cell_split_pct = 100 * min(end15, end14) / supply
let sae_to_q1_ps = 1e12 * (tq1 - tsae1)
let sae_to_q0_ps = 1e12 * (tq0 - tsae2)
let sae_to_q_ps = max(sae_to_q1_ps, sae_to_q0_ps)
let q_glitch_mv = 1000 * qpeak
echo "dv_read1_mv = $&dv_read1_mv"
echo "dv_read0_mv = $&dv_read0_mv"
echo "wl_to_sae_ps = $&wl_to_sae_ps"
echo "wl_close_after_sae_ps = $&wl_close_ps"
echo "kickback_mv = $&kickback_mv"
echo "start_split_pct = $&start_split_pct"
echo "so_split_pct = $&so_split_pct"
echo "cell_split_pct = $&cell_split_pct"
echo "q_glitch_mv = $&q_glitch_mv"

* delays count only when latch and cells started set, the SA resolved both ways and the cells held
if start_split_pct < 80 or so_split_pct < 80 or cell_split_pct < 80
  echo "sae_to_q1_ps = failed"
  echo "sae_to_q0_ps = failed"
  echo "sae_to_q_ps = failed"
else
  echo "sae_to_q1_ps = $&sae_to_q1_ps"
  echo "sae_to_q0_ps = $&sae_to_q0_ps"
  echo "sae_to_q_ps = $&sae_to_q_ps"
end
.endc
.end
