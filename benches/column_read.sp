linebuf column read: row 15 holds 0 against 15 rows of 1, bitline split when SAE rises
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/sense_amp.spice
.include ../build/netlist/write_driver.spice
.include ../spice/column.spice

.param vdd=1.2

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vss VSS 0 0

* controls through a one-sixteenth share of each driver in ctrl and wl_driver, inputs inverted
* precharge off at 1 ns, WL15 up at 1.1 ns, SAE up 0.35 ns after it, all off again from 2.6 ns
vpch pch_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2.9n 0 2.95n {vdd})
vwl wl_in 0 pwl(0 {vdd} 1.1n {vdd} 1.15n 0 2.6n 0 2.65n {vdd})
vsae sae_in 0 pwl(0 {vdd} 1.39n {vdd} 1.44n 0 2.7n 0 2.75n {vdd})
vwep wep_in 0 {vdd}
vdw dw_in 0 {vdd}
vdwb dwb_in 0 {vdd}
xpchn PCH_B pch_in VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xpchp PCH_B pch_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xwln WL15 wl_in VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xwlp WL15 wl_in VDD VDD sg13_lv_pmos w=0.25u l=0.13u ng=1 m=1
* one sixteenth of the 6/9 um SAE driver in ctrl
xsaen SAE sae_in VSS VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 m=1
xsaep SAE sae_in VDD VDD sg13_lv_pmos w=0.5625u l=0.13u ng=1 m=1
xwepn WEP wep_in VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xwepp WEP wep_in VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xdwn DW dw_in VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xdwp DW dw_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xdwbn DWB dwb_in VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xdwbp DWB dwb_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* the other wordlines held low and every segment awake, as in an access
xcolumn WL15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VVDD3 VVDD2 VVDD1 VVDD0 PCH_B SAE WEP DW DWB SO SOB BL BLB VDD VDDA VSS column

* the input stage of dout on each output, its first inverters at their own sizes
xsetp set SOB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xsetn set SOB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xresetp reset SO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xresetn reset SO VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

* row 15 holds 0 and every other row holds 1, so the leak of 15 cells pulls on BLB against the read
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0 v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)={vdd} v(xcolumn.xcell2.qb)=0 v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0 v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0 v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0 v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0 v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0 v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0
.ic v(BL)={vdd} v(BLB)={vdd}
.option method=gear reltol=1e-4

.control
save v(VDD) v(WL15) v(SAE) v(BL) v(BLB) v(SO) v(SOB)
+ v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb) v(xcolumn.xcell14.q) v(xcolumn.xcell14.qb)
+ v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb)
tran 2p 3.2n

meas tran supply find v(VDD) at=0.5n
let half = 0.5 * supply

* storage pairs set before the wordline opens: the read cell, its neighbour and the first cell
let pair = abs(v(xcolumn.xcell15.q) - v(xcolumn.xcell15.qb))
meas tran split_read find pair at=1n
let pair = abs(v(xcolumn.xcell14.q) - v(xcolumn.xcell14.qb))
meas tran split_neighbour find pair at=1n
let pair = abs(v(xcolumn.xcell0.q) - v(xcolumn.xcell0.qb))
meas tran split_first find pair at=1n
let storage_split_pct = 100 * min(min(split_read, split_neighbour), split_first) / supply
echo "storage_split_pct = $&storage_split_pct"

* split at SAE and the wordline-to-SAE time
meas tran twl when v(WL15)=$&half rise=1
meas tran tsae when v(SAE)=$&half rise=1
let dbl = v(BLB) - v(BL)
meas tran dv find dbl at=$&tsae
let wl_to_sae_ps = 1e12 * (tsae - twl)
let dv_sae_mv = 1000 * dv
echo "wl_to_sae_ps = $&wl_to_sae_ps"

* the amplifier decides 0 (SO low) and the cell keeps its state
let decision = v(SOB) - v(SO)
meas tran sa_after find decision at=2.5n
meas tran cell_after find v(xcolumn.xcell15.qb) at=3.1n
let sa_decision_mv = 1000 * sa_after
let cell_kept_pct = 100 * cell_after / supply
echo "sa_decision_mv = $&sa_decision_mv"
echo "cell_kept_pct = $&cell_kept_pct"
if storage_split_pct < 80
  echo "dv_sae_mv = failed"
else
  echo "dv_sae_mv = $&dv_sae_mv"
end
.endc
.end
