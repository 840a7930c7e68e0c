linebuf power-up: VDD and VDDA, then VRET, with SLEEP high and CLK low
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

.param vdd=1.2 vret=0.65

* 1 Tohm from every node to ground (an RC of 1 ms on a 1 fF node, against a 30 ns run): with the supplies
* at 0 V and the leakage of -40 C near 1e-18 A, the nodes are otherwise so weakly held that the time step
* collapses at ss and the run does not finish in 20 minutes
.option rshunt=1e12

* supplies in order, the pins following VDD
vdd VDD 0 pwl(0 0 1n 0 2n {vdd})
vdda VDDA 0 pwl(0 0 1n 0 2n {vdd})
vret VRET_SOURCE 0 pwl(0 0 4n 0 5n {vret})
rvret VRET_SOURCE VRET 100
vbench VBENCH 0 pwl(0 0 1n 0 2n {vdd})

* SLEEP high, every other pin low
xsleep VBENCH SLEEP VBENCH 0 pin_driver
xclk 0 CLK VBENCH 0 pin_driver
xce 0 CE VBENCH 0 pin_driver
xwe 0 WE VBENCH 0 pin_driver
xaddress 0 ADDRESS VBENCH 0 pin_driver
xdata 0 DATA VBENCH 0 pin_driver

xdut CLK CE WE ADDRESS ADDRESS ADDRESS ADDRESS
+ DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA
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
save v(VDD) v(xdut.PCH_B)
+ v(xdut.SO15) v(xdut.SOB15) v(xdut.SO14) v(xdut.SOB14) v(xdut.SO13) v(xdut.SOB13) v(xdut.SO12) v(xdut.SOB12) v(xdut.SO11) v(xdut.SOB11) v(xdut.SO10) v(xdut.SOB10) v(xdut.SO9) v(xdut.SOB9) v(xdut.SO8) v(xdut.SOB8)
+ v(xdut.SO7) v(xdut.SOB7) v(xdut.SO6) v(xdut.SOB6) v(xdut.SO5) v(xdut.SOB5) v(xdut.SO4) v(xdut.SOB4) v(xdut.SO3) v(xdut.SOB3) v(xdut.SO2) v(xdut.SOB2) v(xdut.SO1) v(xdut.SOB1) v(xdut.SO0) v(xdut.SOB0)
+ v(xdut.WL15) v(xdut.WL14) v(xdut.WL13) v(xdut.WL12) v(xdut.WL11) v(xdut.WL10) v(xdut.WL9) v(xdut.WL8)
+ v(xdut.WL7) v(xdut.WL6) v(xdut.WL5) v(xdut.WL4) v(xdut.WL3) v(xdut.WL2) v(xdut.WL1) v(xdut.WL0)
+ v(xdut.HDR_B3) v(xdut.HDR_B2) v(xdut.HDR_B1) v(xdut.HDR_B0)
+ v(xdut.xsegment3.RETG) v(xdut.xsegment2.RETG) v(xdut.xsegment1.RETG) v(xdut.xsegment0.RETG)
* the keepalive bridges would cut trtol to 1, and the time step with it
set xtrtol=7
tran 100p 30n

* settled state, once VRET is up
meas tran wl15 max v(xdut.WL15) from=20n to=30n
meas tran wl14 max v(xdut.WL14) from=20n to=30n
meas tran wl13 max v(xdut.WL13) from=20n to=30n
meas tran wl12 max v(xdut.WL12) from=20n to=30n
meas tran wl11 max v(xdut.WL11) from=20n to=30n
meas tran wl10 max v(xdut.WL10) from=20n to=30n
meas tran wl9 max v(xdut.WL9) from=20n to=30n
meas tran wl8 max v(xdut.WL8) from=20n to=30n
meas tran wl7 max v(xdut.WL7) from=20n to=30n
meas tran wl6 max v(xdut.WL6) from=20n to=30n
meas tran wl5 max v(xdut.WL5) from=20n to=30n
meas tran wl4 max v(xdut.WL4) from=20n to=30n
meas tran wl3 max v(xdut.WL3) from=20n to=30n
meas tran wl2 max v(xdut.WL2) from=20n to=30n
meas tran wl1 max v(xdut.WL1) from=20n to=30n
meas tran wl0 max v(xdut.WL0) from=20n to=30n
meas tran precharge max v(xdut.PCH_B) from=20n to=30n
meas tran supply find v(VDD) at=30n
meas tran so15 find v(xdut.SO15) at=30n
meas tran sob15 find v(xdut.SOB15) at=30n
meas tran so14 find v(xdut.SO14) at=30n
meas tran sob14 find v(xdut.SOB14) at=30n
meas tran so13 find v(xdut.SO13) at=30n
meas tran sob13 find v(xdut.SOB13) at=30n
meas tran so12 find v(xdut.SO12) at=30n
meas tran sob12 find v(xdut.SOB12) at=30n
meas tran so11 find v(xdut.SO11) at=30n
meas tran sob11 find v(xdut.SOB11) at=30n
meas tran so10 find v(xdut.SO10) at=30n
meas tran sob10 find v(xdut.SOB10) at=30n
meas tran so9 find v(xdut.SO9) at=30n
meas tran sob9 find v(xdut.SOB9) at=30n
meas tran so8 find v(xdut.SO8) at=30n
meas tran sob8 find v(xdut.SOB8) at=30n
meas tran so7 find v(xdut.SO7) at=30n
meas tran sob7 find v(xdut.SOB7) at=30n
meas tran so6 find v(xdut.SO6) at=30n
meas tran sob6 find v(xdut.SOB6) at=30n
meas tran so5 find v(xdut.SO5) at=30n
meas tran sob5 find v(xdut.SOB5) at=30n
meas tran so4 find v(xdut.SO4) at=30n
meas tran sob4 find v(xdut.SOB4) at=30n
meas tran so3 find v(xdut.SO3) at=30n
meas tran sob3 find v(xdut.SOB3) at=30n
meas tran so2 find v(xdut.SO2) at=30n
meas tran sob2 find v(xdut.SOB2) at=30n
meas tran so1 find v(xdut.SO1) at=30n
meas tran sob1 find v(xdut.SOB1) at=30n
meas tran so0 find v(xdut.SO0) at=30n
meas tran sob0 find v(xdut.SOB0) at=30n
meas tran header3 find v(xdut.HDR_B3) at=30n
meas tran header2 find v(xdut.HDR_B2) at=30n
meas tran header1 find v(xdut.HDR_B1) at=30n
meas tran header0 find v(xdut.HDR_B0) at=30n
meas tran retention3 find v(xdut.xsegment3.RETG) at=30n
meas tran retention2 find v(xdut.xsegment2.RETG) at=30n
meas tran retention1 find v(xdut.xsegment1.RETG) at=30n
meas tran retention0 find v(xdut.xsegment0.RETG) at=30n

compose wordlines values $&wl15 $&wl14 $&wl13 $&wl12 $&wl11 $&wl10 $&wl9 $&wl8 $&wl7 $&wl6 $&wl5 $&wl4 $&wl3 $&wl2 $&wl1 $&wl0
let split3 = header3 - retention3
let split2 = header2 - retention2
let split1 = header1 - retention1
let split0 = header0 - retention0
compose splits values $&split3 $&split2 $&split1 $&split0
compose outputs values $&so15 $&sob15 $&so14 $&sob14 $&so13 $&sob13 $&so12 $&sob12 $&so11 $&sob11 $&so10 $&sob10 $&so9 $&sob9 $&so8 $&sob8
+ $&so7 $&sob7 $&so6 $&sob6 $&so5 $&sob5 $&so4 $&sob4 $&so3 $&sob3 $&so2 $&sob2 $&so1 $&sob1 $&so0 $&sob0
let wordline_mv = 1000 * vecmax(wordlines)
let precharge_mv = 1000 * precharge
let split_pct = 100 * vecmin(splits) / supply
let sense_pct = 100 * vecmin(outputs) / supply
echo "powerup_wordline_mv = $&wordline_mv"
echo "powerup_pch_b_mv = $&precharge_mv"
echo "powerup_header_split_pct = $&split_pct"
echo "powerup_sense_high_pct = $&sense_pct"
.endc
.end
