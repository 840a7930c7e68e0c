linebuf sense timing: word 15 read from retention, then awake, bitline split of column 0 when SAE rises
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
.include pins.spice

.param vdd=1.2 vret=0.65

* supplies
vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vret VRET_SOURCE 0 {vret}
rvret VRET_SOURCE VRET 100
vbench VBENCH 0 {vdd}
vss VSS 0 0

* pins: an idle edge at 2.5 ns, then reads of word 15 at 7.5 ns and 12.5 ns. The first read
* wakes segment 3 from retention by its select alone, as with SLEEP high, which leaves the rail
* lowest at the wordline. AWAKE3 rises at 10 ns, inside that access, so the second read finds
* the segment awake.
vclk clk_in 0 pwl(0 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0
+ 12.5n 0 12.55n {vdd} 15n {vdd} 15.05n 0)
vce ce_in 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
vawake awake_in 0 pwl(0 0 10n 0 10.05n {vdd})
vhigh high_in 0 {vdd}
vlow low_in 0 0
xpclk clk_in CLK VBENCH VSS pin_driver
xpce ce_in CE VBENCH VSS pin_driver
xpwe low_in WE VBENCH VSS pin_driver
xpa3 high_in A3 VBENCH VSS pin_driver
xpa2 high_in A2 VBENCH VSS pin_driver
xpa1 high_in A1 VBENCH VSS pin_driver
xpa0 high_in A0 VBENCH VSS pin_driver
xpd15 low_in D15 VBENCH VSS pin_driver
xpd14 low_in D14 VBENCH VSS pin_driver
xpd13 low_in D13 VBENCH VSS pin_driver
xpd12 low_in D12 VBENCH VSS pin_driver
xpd11 low_in D11 VBENCH VSS pin_driver
xpd10 low_in D10 VBENCH VSS pin_driver
xpd9 low_in D9 VBENCH VSS pin_driver
xpd8 low_in D8 VBENCH VSS pin_driver
xpd7 low_in D7 VBENCH VSS pin_driver
xpd6 low_in D6 VBENCH VSS pin_driver
xpd5 low_in D5 VBENCH VSS pin_driver
xpd4 low_in D4 VBENCH VSS pin_driver
xpd3 low_in D3 VBENCH VSS pin_driver
xpd2 low_in D2 VBENCH VSS pin_driver
xpd1 low_in D1 VBENCH VSS pin_driver
xpd0 low_in D0 VBENCH VSS pin_driver
* keepalive's output for segment 3; the other segments stay in retention
xpawake awake_in AWAKE3 VBENCH VSS pin_driver

* control and decode
xctrl CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ a_q3 a_q2 a_q1 a_q0 ACT PCH_B WLEN SAE WEP
+ DW15 DW14 DW13 DW12 DW11 DW10 DW9 DW8 DW7 DW6 DW5 DW4 DW3 DW2 DW1 DW0
+ DWB15 DWB14 DWB13 DWB12 DWB11 DWB10 DWB9 DWB8 DWB7 DWB6 DWB5 DWB4 DWB3 DWB2 DWB1 DWB0 VDD VSS ctrl
xpredec_segment a_q3 a_q2 ACT S3 S2 S1 S0 VDD VSS predec
xpredec_row a_q1 a_q0 ACT R3 R2 R1 R0 VDD VSS predec
xwordline0 S0 R0 WLEN WL0 VDD VSS wl_driver
xwordline1 S0 R1 WLEN WL1 VDD VSS wl_driver
xwordline2 S0 R2 WLEN WL2 VDD VSS wl_driver
xwordline3 S0 R3 WLEN WL3 VDD VSS wl_driver
xwordline4 S1 R0 WLEN WL4 VDD VSS wl_driver
xwordline5 S1 R1 WLEN WL5 VDD VSS wl_driver
xwordline6 S1 R2 WLEN WL6 VDD VSS wl_driver
xwordline7 S1 R3 WLEN WL7 VDD VSS wl_driver
xwordline8 S2 R0 WLEN WL8 VDD VSS wl_driver
xwordline9 S2 R1 WLEN WL9 VDD VSS wl_driver
xwordline10 S2 R2 WLEN WL10 VDD VSS wl_driver
xwordline11 S2 R3 WLEN WL11 VDD VSS wl_driver
xwordline12 S3 R0 WLEN WL12 VDD VSS wl_driver
xwordline13 S3 R1 WLEN WL13 VDD VSS wl_driver
xwordline14 S3 R2 WLEN WL14 VDD VSS wl_driver
xwordline15 S3 R3 WLEN WL15 VDD VSS wl_driver

* segment supplies
xsegment0 S0 VSS HDR_B0 VVDD0 VRET VDD VDDA VSS segctl
xsegment1 S1 VSS HDR_B1 VVDD1 VRET VDD VDDA VSS segctl
xsegment2 S2 VSS HDR_B2 VVDD2 VRET VDD VDDA VSS segctl
xsegment3 S3 AWAKE3 HDR_B3 VVDD3 VRET VDD VDDA VSS segctl

* column 0, drawn, and its output
xcolumn WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 HDR_B3 HDR_B2 HDR_B1 HDR_B0
+ VVDD3 VVDD2 VVDD1 VVDD0 PCH_B SAE WEP DW0 DWB0 SO SOB BL BLB VDD VDDA VSS column
xdout SO SOB Q VDD VSS dout
cq Q VSS 10f

* columns 1 to 15 as their segment 3 rows, header slice and periphery on lumped lines. The
* capacitors are the drawn column's extracted wire on each net with its couplings taken to
* VSS, from signoff's extraction of the column with VVDD1 to VVDD3 on third and fourth metal
* over the array (2026-12-26), and must be taken again when the column is redrawn. The rows
* of segments 0 to 2 would only add pass-gate junctions to BL and BLB.
.subckt column_share WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW DWB VDD VDDA VSS
xcell12 BL BLB WL12 VVDD3 VDDA VSS bitcell
xcell13 BL BLB WL13 VVDD3 VDDA VSS bitcell
xcell14 BL BLB WL14 VVDD3 VDDA VSS bitcell
xcell15 BL BLB WL15 VVDD3 VDDA VSS bitcell
xheader3 HDR_B3 VVDD3 VDDA hdr_slice
xprecharge BL BLB PCH_B VDD precharge
xsense BL BLB SAE SO SOB VDD VSS sense_amp
xwrite BL BLB DW DWB WEP VDD VSS write_driver
cbl BL VSS 23.52f
cblb BLB VSS 23.81f
cso SO VSS 8.33f
csob SOB VSS 8.53f
csae SAE VSS 4.25f
cpch_b PCH_B VSS 1.44f
cwep WEP VSS 5.86f
cdw DW VSS 0.19f
cdwb DWB VSS 0.18f
cwl15 WL15 VSS 1.27f
cwl14 WL14 VSS 1.27f
cwl13 WL13 VSS 1.27f
cwl12 WL12 VSS 1.27f
chdr_b3 HDR_B3 VSS 1.20f
cvvdd3 VVDD3 VSS 15.40f
.ends
xshare1 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW1 DWB1 VDD VDDA VSS column_share
xshare2 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW2 DWB2 VDD VDDA VSS column_share
xshare3 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW3 DWB3 VDD VDDA VSS column_share
xshare4 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW4 DWB4 VDD VDDA VSS column_share
xshare5 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW5 DWB5 VDD VDDA VSS column_share
xshare6 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW6 DWB6 VDD VDDA VSS column_share
xshare7 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW7 DWB7 VDD VDDA VSS column_share
xshare8 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW8 DWB8 VDD VDDA VSS column_share
xshare9 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW9 DWB9 VDD VDDA VSS column_share
xshare10 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW10 DWB10 VDD VDDA VSS column_share
xshare11 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW11 DWB11 VDD VDDA VSS column_share
xshare12 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW12 DWB12 VDD VDDA VSS column_share
xshare13 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW13 DWB13 VDD VDDA VSS column_share
xshare14 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW14 DWB14 VDD VDDA VSS column_share
xshare15 WL15 WL14 WL13 WL12 HDR_B3 VVDD3 PCH_B SAE WEP DW15 DWB15 VDD VDDA VSS column_share

* floorplan wire, as scripts/netlist_top.py estimates it for the macro
cwire_wl0 WL0 VSS 8f
cwire_wl1 WL1 VSS 8f
cwire_wl2 WL2 VSS 8f
cwire_wl3 WL3 VSS 8f
cwire_wl4 WL4 VSS 8f
cwire_wl5 WL5 VSS 8f
cwire_wl6 WL6 VSS 8f
cwire_wl7 WL7 VSS 8f
cwire_wl8 WL8 VSS 8f
cwire_wl9 WL9 VSS 8f
cwire_wl10 WL10 VSS 8f
cwire_wl11 WL11 VSS 8f
cwire_wl12 WL12 VSS 8f
cwire_wl13 WL13 VSS 8f
cwire_wl14 WL14 VSS 8f
cwire_wl15 WL15 VSS 8f
cwire_pch_b PCH_B VSS 10f
cwire_sae SAE VSS 10f
cwire_wep WEP VSS 10f
cwire_wlen WLEN VSS 10f
cwire_hdr_b0 HDR_B0 VSS 10f
cwire_hdr_b1 HDR_B1 VSS 10f
cwire_hdr_b2 HDR_B2 VSS 10f
cwire_hdr_b3 HDR_B3 VSS 10f
cwire_s0 S0 VSS 10f
cwire_s1 S1 VSS 10f
cwire_s2 S2 VSS 10f
cwire_s3 S3 VSS 10f
cwire_r0 R0 VSS 10f
cwire_r1 R1 VSS 10f
cwire_r2 R2 VSS 10f
cwire_r3 R3 VSS 10f
cwire_act ACT VSS 10f
cwire_dw0 DW0 VSS 5f
cwire_dwb0 DWB0 VSS 5f
cwire_dw1 DW1 VSS 5f
cwire_dwb1 DWB1 VSS 5f
cwire_dw2 DW2 VSS 5f
cwire_dwb2 DWB2 VSS 5f
cwire_dw3 DW3 VSS 5f
cwire_dwb3 DWB3 VSS 5f
cwire_dw4 DW4 VSS 5f
cwire_dwb4 DWB4 VSS 5f
cwire_dw5 DW5 VSS 5f
cwire_dwb5 DWB5 VSS 5f
cwire_dw6 DW6 VSS 5f
cwire_dwb6 DWB6 VSS 5f
cwire_dw7 DW7 VSS 5f
cwire_dwb7 DWB7 VSS 5f
cwire_dw8 DW8 VSS 5f
cwire_dwb8 DWB8 VSS 5f
cwire_dw9 DW9 VSS 5f
cwire_dwb9 DWB9 VSS 5f
cwire_dw10 DW10 VSS 5f
cwire_dwb10 DWB10 VSS 5f
cwire_dw11 DW11 VSS 5f
cwire_dwb11 DWB11 VSS 5f
cwire_dw12 DW12 VSS 5f
cwire_dwb12 DWB12 VSS 5f
cwire_dw13 DW13 VSS 5f
cwire_dwb13 DWB13 VSS 5f
cwire_dw14 DW14 VSS 5f
cwire_dwb14 DWB14 VSS 5f
cwire_dw15 DW15 VSS 5f
cwire_dwb15 DWB15 VSS 5f

* start state: every segment in retention, bitlines precharged
.ic v(VDD)={vdd} v(VDDA)={vdd} v(VRET)={vret}
.ic v(VVDD0)={vret} v(HDR_B0)={vdd} v(VVDD1)={vret} v(HDR_B1)={vdd}
.ic v(VVDD2)={vret} v(HDR_B2)={vdd} v(VVDD3)={vret} v(HDR_B3)={vdd}
.ic v(BL)={vdd} v(BLB)={vdd}
* segment control settled with its header off, since from uic it would pulse HDR_B low
.ic v(xsegment0.awake_b)={vdd} v(xsegment0.awake_i)=0 v(xsegment0.on_b)={vdd} v(xsegment0.on)=0 v(xsegment0.retg)=0
.ic v(xsegment1.awake_b)={vdd} v(xsegment1.awake_i)=0 v(xsegment1.on_b)={vdd} v(xsegment1.on)=0 v(xsegment1.retg)=0
.ic v(xsegment2.awake_b)={vdd} v(xsegment2.awake_i)=0 v(xsegment2.on_b)={vdd} v(xsegment2.on)=0 v(xsegment2.retg)=0
.ic v(xsegment3.awake_b)={vdd} v(xsegment3.awake_i)=0 v(xsegment3.on_b)={vdd} v(xsegment3.on)=0 v(xsegment3.retg)=0

* column 0: row 15 holds 0 and the other 15 rows hold 1, so every off pass gate on BLB pulls
* against the read. The cells are named as in the extracted column.
.ic v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={vret}
.ic v(xcolumn.xcell14_q)={vret} v(xcolumn.xcell14_qb)=0 v(xcolumn.xcell13_q)={vret} v(xcolumn.xcell13_qb)=0
.ic v(xcolumn.xcell12_q)={vret} v(xcolumn.xcell12_qb)=0 v(xcolumn.xcell11_q)={vret} v(xcolumn.xcell11_qb)=0
.ic v(xcolumn.xcell10_q)={vret} v(xcolumn.xcell10_qb)=0 v(xcolumn.xcell9_q)={vret} v(xcolumn.xcell9_qb)=0
.ic v(xcolumn.xcell8_q)={vret} v(xcolumn.xcell8_qb)=0 v(xcolumn.xcell7_q)={vret} v(xcolumn.xcell7_qb)=0
.ic v(xcolumn.xcell6_q)={vret} v(xcolumn.xcell6_qb)=0 v(xcolumn.xcell5_q)={vret} v(xcolumn.xcell5_qb)=0
.ic v(xcolumn.xcell4_q)={vret} v(xcolumn.xcell4_qb)=0 v(xcolumn.xcell3_q)={vret} v(xcolumn.xcell3_qb)=0
.ic v(xcolumn.xcell2_q)={vret} v(xcolumn.xcell2_qb)=0 v(xcolumn.xcell1_q)={vret} v(xcolumn.xcell1_qb)=0
.ic v(xcolumn.xcell0_q)={vret} v(xcolumn.xcell0_qb)=0

* columns 1 to 15: row 15 holds word 0x5555 of the checkerboard, rows 12 to 14 its inverse
.ic v(xshare1.xcell15.q)={vret} v(xshare1.xcell15.qb)=0 v(xshare2.xcell15.q)=0 v(xshare2.xcell15.qb)={vret}
.ic v(xshare3.xcell15.q)={vret} v(xshare3.xcell15.qb)=0 v(xshare4.xcell15.q)=0 v(xshare4.xcell15.qb)={vret}
.ic v(xshare5.xcell15.q)={vret} v(xshare5.xcell15.qb)=0 v(xshare6.xcell15.q)=0 v(xshare6.xcell15.qb)={vret}
.ic v(xshare7.xcell15.q)={vret} v(xshare7.xcell15.qb)=0 v(xshare8.xcell15.q)=0 v(xshare8.xcell15.qb)={vret}
.ic v(xshare9.xcell15.q)={vret} v(xshare9.xcell15.qb)=0 v(xshare10.xcell15.q)=0 v(xshare10.xcell15.qb)={vret}
.ic v(xshare11.xcell15.q)={vret} v(xshare11.xcell15.qb)=0 v(xshare12.xcell15.q)=0 v(xshare12.xcell15.qb)={vret}
.ic v(xshare13.xcell15.q)={vret} v(xshare13.xcell15.qb)=0 v(xshare14.xcell15.q)=0 v(xshare14.xcell15.qb)={vret}
.ic v(xshare15.xcell15.q)={vret} v(xshare15.xcell15.qb)=0
.ic v(xshare1.xcell14.q)=0 v(xshare1.xcell14.qb)={vret} v(xshare2.xcell14.q)={vret} v(xshare2.xcell14.qb)=0
.ic v(xshare3.xcell14.q)=0 v(xshare3.xcell14.qb)={vret} v(xshare4.xcell14.q)={vret} v(xshare4.xcell14.qb)=0
.ic v(xshare5.xcell14.q)=0 v(xshare5.xcell14.qb)={vret} v(xshare6.xcell14.q)={vret} v(xshare6.xcell14.qb)=0
.ic v(xshare7.xcell14.q)=0 v(xshare7.xcell14.qb)={vret} v(xshare8.xcell14.q)={vret} v(xshare8.xcell14.qb)=0
.ic v(xshare9.xcell14.q)=0 v(xshare9.xcell14.qb)={vret} v(xshare10.xcell14.q)={vret} v(xshare10.xcell14.qb)=0
.ic v(xshare11.xcell14.q)=0 v(xshare11.xcell14.qb)={vret} v(xshare12.xcell14.q)={vret} v(xshare12.xcell14.qb)=0
.ic v(xshare13.xcell14.q)=0 v(xshare13.xcell14.qb)={vret} v(xshare14.xcell14.q)={vret} v(xshare14.xcell14.qb)=0
.ic v(xshare15.xcell14.q)=0 v(xshare15.xcell14.qb)={vret}
.ic v(xshare1.xcell13.q)=0 v(xshare1.xcell13.qb)={vret} v(xshare2.xcell13.q)={vret} v(xshare2.xcell13.qb)=0
.ic v(xshare3.xcell13.q)=0 v(xshare3.xcell13.qb)={vret} v(xshare4.xcell13.q)={vret} v(xshare4.xcell13.qb)=0
.ic v(xshare5.xcell13.q)=0 v(xshare5.xcell13.qb)={vret} v(xshare6.xcell13.q)={vret} v(xshare6.xcell13.qb)=0
.ic v(xshare7.xcell13.q)=0 v(xshare7.xcell13.qb)={vret} v(xshare8.xcell13.q)={vret} v(xshare8.xcell13.qb)=0
.ic v(xshare9.xcell13.q)=0 v(xshare9.xcell13.qb)={vret} v(xshare10.xcell13.q)={vret} v(xshare10.xcell13.qb)=0
.ic v(xshare11.xcell13.q)=0 v(xshare11.xcell13.qb)={vret} v(xshare12.xcell13.q)={vret} v(xshare12.xcell13.qb)=0
.ic v(xshare13.xcell13.q)=0 v(xshare13.xcell13.qb)={vret} v(xshare14.xcell13.q)={vret} v(xshare14.xcell13.qb)=0
.ic v(xshare15.xcell13.q)=0 v(xshare15.xcell13.qb)={vret}
.ic v(xshare1.xcell12.q)=0 v(xshare1.xcell12.qb)={vret} v(xshare2.xcell12.q)={vret} v(xshare2.xcell12.qb)=0
.ic v(xshare3.xcell12.q)=0 v(xshare3.xcell12.qb)={vret} v(xshare4.xcell12.q)={vret} v(xshare4.xcell12.qb)=0
.ic v(xshare5.xcell12.q)=0 v(xshare5.xcell12.qb)={vret} v(xshare6.xcell12.q)={vret} v(xshare6.xcell12.qb)=0
.ic v(xshare7.xcell12.q)=0 v(xshare7.xcell12.qb)={vret} v(xshare8.xcell12.q)={vret} v(xshare8.xcell12.qb)=0
.ic v(xshare9.xcell12.q)=0 v(xshare9.xcell12.qb)={vret} v(xshare10.xcell12.q)={vret} v(xshare10.xcell12.qb)=0
.ic v(xshare11.xcell12.q)=0 v(xshare11.xcell12.qb)={vret} v(xshare12.xcell12.q)={vret} v(xshare12.xcell12.qb)=0
.ic v(xshare13.xcell12.q)=0 v(xshare13.xcell12.qb)={vret} v(xshare14.xcell12.q)={vret} v(xshare14.xcell12.qb)=0
.ic v(xshare15.xcell12.q)=0 v(xshare15.xcell12.qb)={vret}

.control
save v(VDD) v(VRET) v(CLK) v(SAE) v(WL15) v(BL) v(BLB) v(Q)
+ v(VVDD0) v(VVDD1) v(VVDD2) v(VVDD3) v(HDR_B3)
+ v(xcolumn.xcell0_q) v(xcolumn.xcell0_qb) v(xcolumn.xcell1_q) v(xcolumn.xcell1_qb)
+ v(xcolumn.xcell2_q) v(xcolumn.xcell2_qb) v(xcolumn.xcell3_q) v(xcolumn.xcell3_qb)
+ v(xcolumn.xcell4_q) v(xcolumn.xcell4_qb) v(xcolumn.xcell5_q) v(xcolumn.xcell5_qb)
+ v(xcolumn.xcell6_q) v(xcolumn.xcell6_qb) v(xcolumn.xcell7_q) v(xcolumn.xcell7_qb)
+ v(xcolumn.xcell8_q) v(xcolumn.xcell8_qb) v(xcolumn.xcell9_q) v(xcolumn.xcell9_qb)
+ v(xcolumn.xcell10_q) v(xcolumn.xcell10_qb) v(xcolumn.xcell11_q) v(xcolumn.xcell11_qb)
+ v(xcolumn.xcell12_q) v(xcolumn.xcell12_qb) v(xcolumn.xcell13_q) v(xcolumn.xcell13_qb)
+ v(xcolumn.xcell14_q) v(xcolumn.xcell14_qb) v(xcolumn.xcell15_q) v(xcolumn.xcell15_qb)
tran 10p 16.5n uic

let supply = v(VDD)[0]
let half = 0.5 * supply

* edges: the idle one, then the two reads
let tclk1 = -1
let tclk2 = -1
let tclk3 = -1
meas tran tclk1 when v(CLK)=$&half rise=1
meas tran tclk2 when v(CLK)=$&half rise=2
meas tran tclk3 when v(CLK)=$&half rise=3
if tclk1 < 0 or tclk2 < 0 or tclk3 < 0
  echo "CLK does not rise three times"
  quit 1
end

* every cell of column 0 split by 80 % of its rail, in its start direction, at the first edge
let start_split = 1e3
let pair = (v(xcolumn.xcell0_q) - v(xcolumn.xcell0_qb)) / v(VVDD0)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell1_q) - v(xcolumn.xcell1_qb)) / v(VVDD0)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell2_q) - v(xcolumn.xcell2_qb)) / v(VVDD0)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell3_q) - v(xcolumn.xcell3_qb)) / v(VVDD0)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell4_q) - v(xcolumn.xcell4_qb)) / v(VVDD1)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell5_q) - v(xcolumn.xcell5_qb)) / v(VVDD1)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell6_q) - v(xcolumn.xcell6_qb)) / v(VVDD1)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell7_q) - v(xcolumn.xcell7_qb)) / v(VVDD1)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell8_q) - v(xcolumn.xcell8_qb)) / v(VVDD2)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell9_q) - v(xcolumn.xcell9_qb)) / v(VVDD2)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell10_q) - v(xcolumn.xcell10_qb)) / v(VVDD2)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell11_q) - v(xcolumn.xcell11_qb)) / v(VVDD2)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell12_q) - v(xcolumn.xcell12_qb)) / v(VVDD3)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell13_q) - v(xcolumn.xcell13_qb)) / v(VVDD3)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell14_q) - v(xcolumn.xcell14_qb)) / v(VVDD3)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let pair = (v(xcolumn.xcell15_qb) - v(xcolumn.xcell15_q)) / v(VVDD3)
let split = -1
meas tran split find pair at=$&tclk1
if split < start_split
  let start_split = split
end
let start_split_pct = 100 * start_split
echo "start_split_pct = $&start_split_pct"
if start_split < 0.8
  echo "a cell of column 0 does not hold its start state at the first edge"
  quit 1
end

* segment 3 in retention at the first read, awake at the second
let rail = -1
let gate = -1
let retention = -1
meas tran rail find v(VVDD3) at=$&tclk2
meas tran gate find v(HDR_B3) at=$&tclk2
meas tran retention find v(VRET) at=$&tclk2
if abs(rail - retention) > 0.05 or gate < 0.9 * supply
  echo "segment 3 is not in retention at the first read"
  quit 1
end
let rail = -1
meas tran rail find v(VVDD3) at=$&tclk3
if rail < 0.95 * supply
  echo "segment 3 is not awake at the second read"
  quit 1
end

* BLB - BL when SAE rises in each read
let dbl = v(BLB) - v(BL)
let tsae1 = -1
let tsae2 = -1
let twl1 = -1
meas tran tsae1 when v(SAE)=$&half rise=1
meas tran tsae2 when v(SAE)=$&half rise=2
meas tran twl1 when v(WL15)=$&half rise=1
if tsae1 < tclk2 or tsae1 > tclk3 or tsae2 < tclk3 or twl1 < tclk2
  echo "SAE or WL15 does not rise once in each read"
  quit 1
end
let split_retention = -1
let split_awake = -1
meas tran split_retention find dbl at=$&tsae1
meas tran split_awake find dbl at=$&tsae2
let dv_sae_retention_mv = 1000 * split_retention
let dv_sae_awake_mv = 1000 * split_awake
let wl_to_sae_ps = 1e12 * (tsae1 - twl1)
echo "dv_sae_retention_mv = $&dv_sae_retention_mv"
echo "dv_sae_awake_mv = $&dv_sae_awake_mv"
echo "wl_to_sae_ps = $&wl_to_sae_ps"

* both reads return 0 on Q, and row 15 keeps its 0
let qlevel = -1
let kept = -1
meas tran qlevel find v(Q) at=$&tclk3
if qlevel > 0.1 * supply
  echo "the first read does not return 0"
  quit 1
end
let qlevel = -1
meas tran qlevel find v(Q) at=16.4n
if qlevel > 0.1 * supply
  echo "the second read does not return 0"
  quit 1
end
let pair = (v(xcolumn.xcell15_qb) - v(xcolumn.xcell15_q)) / v(VVDD3)
meas tran kept find pair at=16.4n
if kept < 0.8
  echo "row 15 of column 0 loses its 0 in the reads"
  quit 1
end

let dv_sae_mv = min(dv_sae_retention_mv, dv_sae_awake_mv)
echo "dv_sae_mv = $&dv_sae_mv"
.endc
.end
