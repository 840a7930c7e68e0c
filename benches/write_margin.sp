linebuf write margin of the far cell under mismatch, one write with the wordline and WEP windows of ctrl
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/sense_amp.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/dout.spice
.include ../build/netlist/predec.spice
.include ../build/netlist/wl_driver.spice
.include ../build/netlist/ctrl.spice
.include ../spice/column.spice
.include pins.spice

.param vdd=1.2
.param tedge=50p

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vbench VBENCH 0 {vdd}
vss VSS 0 0

* pins: word 15 is written with 1 at 0.5 ns
vclk clk_in 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd})
vhigh high_in 0 {vdd}
vlow low_in 0 0
vdata d_in 0 {vdd}
xpclk clk_in CLK VBENCH VSS pin_driver
xpce high_in CE VBENCH VSS pin_driver
xpwe high_in WE VBENCH VSS pin_driver
xpa3 high_in A3 VBENCH VSS pin_driver
xpa2 high_in A2 VBENCH VSS pin_driver
xpa1 high_in A1 VBENCH VSS pin_driver
xpa0 high_in A0 VBENCH VSS pin_driver
xpd0 d_in D0 VBENCH VSS pin_driver
xprest low_in DREST VBENCH VSS pin_driver

* control and decode
xctrl CLK CE WE A3 A2 A1 A0 DREST DREST DREST DREST DREST DREST DREST DREST DREST DREST DREST DREST DREST DREST DREST D0
+ a_q3 a_q2 a_q1 a_q0 ACT PCH_B WLEN SAE WEP
+ DW15 DW14 DW13 DW12 DW11 DW10 DW9 DW8 DW7 DW6 DW5 DW4 DW3 DW2 DW1 DW0
+ DWB15 DWB14 DWB13 DWB12 DWB11 DWB10 DWB9 DWB8 DWB7 DWB6 DWB5 DWB4 DWB3 DWB2 DWB1 DWB0 VDD VSS ctrl
xpredec_segment a_q3 a_q2 ACT S3 S2 S1 S0 VDD VSS predec
xpredec_row a_q1 a_q0 ACT R3 R2 R1 R0 VDD VSS predec
xwordline15 S3 R3 WLEN WL15 VDD VSS wl_driver

* column 0 with all four segments awake
xcolumn WL15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VVDD3 VVDD2 VVDD1 VVDD0 PCH_B SAE WEP DW0 DWB0 SO SOB BL BLB VDD VDDA VSS column
xdout SO SOB Q VDD VSS dout
cq Q VSS 10f

* loads of the rest of the macro, as gate area of the devices they drive
* predecoder outputs: four wl_driver inputs each, and SEL of a segment control on S
.subckt select_load line vdd vss wn=10u wp=2.2u fingers=5
xn vss line vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers} m=1
xp vdd line vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers} m=1
c line vss 10f
.ends
xload_s3 S3 VDD VSS select_load wn=8u wp=1.9u
xload_s2 S2 VDD VSS select_load
xload_s1 S1 VDD VSS select_load
xload_s0 S0 VDD VSS select_load
xload_r3 R3 VDD VSS select_load wn=6u wp=0.9u fingers=3
xload_r2 R2 VDD VSS select_load wn=8u wp=1.2u
xload_r1 R1 VDD VSS select_load wn=8u wp=1.2u
xload_r0 R0 VDD VSS select_load wn=8u wp=1.2u

* WLEN: 15 more wordline drivers; PCH_B, SAE and WEP: 15 more columns; each with 10 fF of wire
xload_wlen_n VSS WLEN VSS VSS sg13_lv_nmos w=9u l=0.13u ng=15 m=1
xload_wlen_p VDD WLEN VDD VDD sg13_lv_pmos w=9u l=0.13u ng=15 m=1
xload_pch VDD PCH_B VDD VDD sg13_lv_pmos w=30u l=0.13u ng=30 m=1
xload_sae_n VSS SAE VSS VSS sg13_lv_nmos w=18u l=0.13u ng=15 m=1
xload_sae_p VDD SAE VDD VDD sg13_lv_pmos w=18u l=0.13u ng=15 m=1
xload_wep_n VSS WEP VSS VSS sg13_lv_nmos w=20.25u l=0.13u ng=15 m=1
xload_wep_p VDD WEP VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1
cwire_wlen WLEN VSS 10f
cwire_pch_b PCH_B VSS 10f
cwire_sae SAE VSS 10f
cwire_wep WEP VSS 10f

* WL15: the pass gates of the other 15 columns, one side at 0 and one at VDD, and 8 fF of wire
xload_wl_zero VSS WL15 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 m=1
xload_wl_one VDD WL15 VDD VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 m=1
cwire_wl WL15 VSS 8f

* rows alternate, the written cell starts at 0, ctrl idle
.ic v(xcolumn.xcell0.Q)={vdd} v(xcolumn.xcell0.QB)=0 v(xcolumn.xcell1.Q)=0 v(xcolumn.xcell1.QB)={vdd}
+ v(xcolumn.xcell2.Q)={vdd} v(xcolumn.xcell2.QB)=0 v(xcolumn.xcell3.Q)=0 v(xcolumn.xcell3.QB)={vdd}
+ v(xcolumn.xcell4.Q)={vdd} v(xcolumn.xcell4.QB)=0 v(xcolumn.xcell5.Q)=0 v(xcolumn.xcell5.QB)={vdd}
+ v(xcolumn.xcell6.Q)={vdd} v(xcolumn.xcell6.QB)=0 v(xcolumn.xcell7.Q)=0 v(xcolumn.xcell7.QB)={vdd}
+ v(xcolumn.xcell8.Q)={vdd} v(xcolumn.xcell8.QB)=0 v(xcolumn.xcell9.Q)=0 v(xcolumn.xcell9.QB)={vdd}
+ v(xcolumn.xcell10.Q)={vdd} v(xcolumn.xcell10.QB)=0 v(xcolumn.xcell11.Q)=0 v(xcolumn.xcell11.QB)={vdd}
+ v(xcolumn.xcell12.Q)={vdd} v(xcolumn.xcell12.QB)=0 v(xcolumn.xcell13.Q)=0 v(xcolumn.xcell13.QB)={vdd}
+ v(xcolumn.xcell14.Q)={vdd} v(xcolumn.xcell14.QB)=0 v(xcolumn.xcell15.Q)=0 v(xcolumn.xcell15.QB)={vdd}
+ v(Q)=0 v(xdout.QB)={vdd} v(BL)={vdd} v(BLB)={vdd}
+ v(xctrl.run)=0 v(xctrl.run_nb)={vdd} v(xctrl.armed)={vdd} v(xctrl.armed_b)=0
+ v(xctrl.k1)={vdd} v(xctrl.k3)={vdd} v(xctrl.k5)={vdd} v(xctrl.e1)={vdd} v(xctrl.e3)={vdd} v(xctrl.e5)={vdd} v(xctrl.end_b)={vdd}
+ v(xctrl.f2)={vdd} v(xctrl.done_b)={vdd} v(xctrl.w1)={vdd} v(xctrl.w3)={vdd} v(xctrl.w5)={vdd} v(xctrl.rep2_b)={vdd} v(xctrl.rbl)={vdd} v(xctrl.rep_b)={vdd}
+ v(xctrl.k2)=0 v(xctrl.k4)=0 v(xctrl.run_d1)=0 v(xctrl.e2)=0 v(xctrl.e4)=0 v(xctrl.e6)=0 v(xctrl.f1)=0 v(xctrl.f3)=0 v(xctrl.w2)=0 v(xctrl.w4)=0 v(xctrl.w6)=0 v(xctrl.rep)=0 v(xctrl.rc)={vdd}
* reltol 3e-4 keeps a mismatch sample near 7 s of CPU and the flip time within 5 ps of a run at 1e-4
.option method=gear reltol=3e-4

.control
save v(VDD) v(WEP) v(WL15) v(xcolumn.xcell15.Q) v(xcolumn.xcell15.QB) v(xcolumn.xcell14.Q) v(xcolumn.xcell14.QB)
tran 100p 5n uic

meas tran supply find v(VDD) at=0.4n
let half = 0.5 * supply

* every result starts failed, since a failed meas keeps its old value
let wl_on = -1
let wl_off = -1
let wep_on = -1
let wep_off = -1
let flip = -1

let cell = v(xcolumn.xcell15.Q) - v(xcolumn.xcell15.QB)
let neighbour = v(xcolumn.xcell14.Q) - v(xcolumn.xcell14.QB)
meas tran start15 find cell at=0.45n
meas tran start14 find neighbour at=0.45n

meas tran wl_on when v(WL15)=$&half rise=1
meas tran wl_off when v(WL15)=$&half fall=1
meas tran wep_on when v(WEP)=$&half rise=1
meas tran wep_off when v(WEP)=$&half fall=1
meas tran flip when cell=0 rise=1 from=$&wep_on
meas tran held find cell at=4.95n
meas tran end14 find neighbour at=4.95n

if wl_on < 0 or wl_off < 0 or wep_on < 0 or wep_off < 0
  echo "write_margin: a wordline or WEP edge is missing"
  quit 1
end

let wep_window_ps = 1e12 * (wep_off - wep_on)
let wep_after_wl_ps = 1e12 * (wep_off - wl_off)
let start_split_pct = 100 * min(-start15, start14) / supply
let split_pct = 100 * min(held, end14) / supply
echo "wep_window_ps = $&wep_window_ps"
echo "wep_after_wl_ps = $&wep_after_wl_ps"
echo "start_split_pct = $&start_split_pct"
echo "write_split_pct = $&split_pct"

* the times after the flip count only when the cell flipped and ends split by 80 % of its rail
if flip < 0 or start_split_pct < 80 or split_pct < 80
  echo "flip_to_wl_end_ps = failed"
  echo "flip_to_wep_end_ps = failed"
  echo "write_left_pct = failed"
else
  let to_wl_ps = 1e12 * (wl_off - flip)
  let to_wep_ps = 1e12 * (wep_off - flip)
  let left_pct = 100 * (wep_off - flip) / (wep_off - wep_on)
  echo "flip_to_wl_end_ps = $&to_wl_ps"
  echo "flip_to_wep_end_ps = $&to_wep_ps"
  echo "write_left_pct = $&left_pct"
end
.endc
.end
