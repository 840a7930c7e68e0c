linebuf column write of the far cell, both polarities, and the precharge that follows
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/sense_amp.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/dout.spice
.include ../spice/column.spice

.param vdd=1.2
.param tedge=50p

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vss VSS 0 0

* row 15 is written, the other wordlines stay low, all four segments awake
xcolumn WL15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VVDD3 VVDD2 VVDD1 VVDD0 PCH_B SAE WEP DW DWB SO SOB BL BLB VDD VDDA VSS column
xdout SO SOB Q VDD VSS dout
cq Q VSS 10f
vsae SAE 0 0

* precharge off from 1 ns to 2 ns and from 4 ns to 5 ns, one sixteenth of the PCH_B driver
vpch pch_in 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 2n 0 {2n+tedge} {vdd}
+ 4n {vdd} {4n+tedge} 0 5n 0 {5n+tedge} {vdd})
xpchn PCH_B pch_in VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xpchp PCH_B pch_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
cpch PCH_B VSS 0.6f

* WEP and WL15 open together for 0.5 ns
vwrite write_in 0 pwl(0 {vdd} 1.2n {vdd} {1.2n+tedge} 0 1.7n 0 {1.7n+tedge} {vdd}
+ 4.2n {vdd} {4.2n+tedge} 0 4.7n 0 {4.7n+tedge} {vdd})
xwepn WEP write_in VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xwepp WEP write_in VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
cwep WEP VSS 0.6f

* wordline: the output stage of wl_driver, the pass gates of the other 15 columns and 8 fF of wiring
xwln WL15 write_in VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
xwlp WL15 write_in VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xrow VSS WL15 VSS VSS sg13_lv_nmos w=4.5u l=0.4u ng=1 m=1
cwl WL15 VSS 8f

* data 1 for the first write, 0 for the second
vdata dw_in 0 pwl(0 0 3n 0 {3n+tedge} {vdd})
vdatab dwb_in 0 pwl(0 {vdd} 3n {vdd} {3n+tedge} 0)
xdwn DW dw_in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdwp DW dw_in VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdwbn DWB dwb_in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdwbp DWB dwb_in VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1

* rows alternate, and the written cell starts at 0
.ic v(xcolumn.xcell0.Q)={vdd} v(xcolumn.xcell0.QB)=0 v(xcolumn.xcell1.Q)=0 v(xcolumn.xcell1.QB)={vdd}
+ v(xcolumn.xcell2.Q)={vdd} v(xcolumn.xcell2.QB)=0 v(xcolumn.xcell3.Q)=0 v(xcolumn.xcell3.QB)={vdd}
+ v(xcolumn.xcell4.Q)={vdd} v(xcolumn.xcell4.QB)=0 v(xcolumn.xcell5.Q)=0 v(xcolumn.xcell5.QB)={vdd}
+ v(xcolumn.xcell6.Q)={vdd} v(xcolumn.xcell6.QB)=0 v(xcolumn.xcell7.Q)=0 v(xcolumn.xcell7.QB)={vdd}
+ v(xcolumn.xcell8.Q)={vdd} v(xcolumn.xcell8.QB)=0 v(xcolumn.xcell9.Q)=0 v(xcolumn.xcell9.QB)={vdd}
+ v(xcolumn.xcell10.Q)={vdd} v(xcolumn.xcell10.QB)=0 v(xcolumn.xcell11.Q)=0 v(xcolumn.xcell11.QB)={vdd}
+ v(xcolumn.xcell12.Q)={vdd} v(xcolumn.xcell12.QB)=0 v(xcolumn.xcell13.Q)=0 v(xcolumn.xcell13.QB)={vdd}
+ v(xcolumn.xcell14.Q)={vdd} v(xcolumn.xcell14.QB)=0 v(xcolumn.xcell15.Q)=0 v(xcolumn.xcell15.QB)={vdd}
+ v(Q)=0 v(xdout.QB)={vdd}
.option method=gear reltol=1e-4

.control
save v(VDD) v(WEP) v(PCH_B) v(BL) v(BLB) v(Q) v(xdout.QB)
+ v(xcolumn.xcell0.Q) v(xcolumn.xcell0.QB) v(xcolumn.xcell1.Q) v(xcolumn.xcell1.QB)
+ v(xcolumn.xcell2.Q) v(xcolumn.xcell2.QB) v(xcolumn.xcell3.Q) v(xcolumn.xcell3.QB)
+ v(xcolumn.xcell4.Q) v(xcolumn.xcell4.QB) v(xcolumn.xcell5.Q) v(xcolumn.xcell5.QB)
+ v(xcolumn.xcell6.Q) v(xcolumn.xcell6.QB) v(xcolumn.xcell7.Q) v(xcolumn.xcell7.QB)
+ v(xcolumn.xcell8.Q) v(xcolumn.xcell8.QB) v(xcolumn.xcell9.Q) v(xcolumn.xcell9.QB)
+ v(xcolumn.xcell10.Q) v(xcolumn.xcell10.QB) v(xcolumn.xcell11.Q) v(xcolumn.xcell11.QB)
+ v(xcolumn.xcell12.Q) v(xcolumn.xcell12.QB) v(xcolumn.xcell13.Q) v(xcolumn.xcell13.QB)
+ v(xcolumn.xcell14.Q) v(xcolumn.xcell14.QB) v(xcolumn.xcell15.Q) v(xcolumn.xcell15.QB)
tran 2p 6.5n

meas tran supply find v(VDD) at=0.5n
let half = 0.5 * supply
let restored = 0.95 * supply

* every storage pair set before the first write: 16 cells and the output latch
let pair = abs(v(Q) - v(xdout.QB))
meas tran split find pair at=1n
let worst = split
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pair = abs(v(xcolumn.xcell{$row}.Q) - v(xcolumn.xcell{$row}.QB))
  let split = 0
  meas tran split find pair at=1n
  if split < worst
    let worst = split
  end
end
let start_split_pct = 100 * worst / supply
echo "start_split_pct = $&start_split_pct"

* write of 1: BLB pulled low, the cell crosses, then the time left to the end of WEP
let cell = v(xcolumn.xcell15.Q) - v(xcolumn.xcell15.QB)
meas tran wep1_on when v(WEP)=$&half rise=1
meas tran wep1_off when v(WEP)=$&half fall=1
meas tran flip1 when cell=0 rise=1 from=$&wep1_on
meas tran held1 find cell at=2n
let left1_pct = 100 * (wep1_off - flip1) / (wep1_off - wep1_on)

* write of 0
meas tran wep0_on when v(WEP)=$&half rise=2
meas tran wep0_off when v(WEP)=$&half fall=2
meas tran flip0 when cell=0 fall=1 from=$&wep0_on
meas tran held0 find cell at=5n
let left0_pct = 100 * (wep0_off - flip0) / (wep0_off - wep0_on)

* precharge after each write: the written line back within 5 % of VDD
meas tran pch1 when v(PCH_B)=$&half fall=1 from=1.5n
meas tran back1 when v(BLB)=$&restored rise=1 from=$&pch1
meas tran pch0 when v(PCH_B)=$&half fall=1 from=4.5n
meas tran back0 when v(BL)=$&restored rise=1 from=$&pch0

let window_ps = 1e12 * (wep1_off - wep1_on)
let left_ps = 1e12 * min(wep1_off - flip1, wep0_off - flip0)
let left_pct = min(left1_pct, left0_pct)
let split_pct = 100 * min(held1, -held0) / supply
let restore_ps = 1e12 * max(back1 - pch1, back0 - pch0)
echo "wep_window_ps = $&window_ps"
echo "write_split_pct = $&split_pct"
echo "restore_ps = $&restore_ps"

* the time left counts only when both writes split the cell by 80 % of its rail
if start_split_pct < 80 or split_pct < 80
  echo "write_left_ps = failed"
  echo "write_left_pct = failed"
else
  echo "write_left_ps = $&left_ps"
  echo "write_left_pct = $&left_pct"
end
.endc
.end
