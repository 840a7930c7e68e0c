linebuf wake race: first writes from power-up, and reads of a segment as its neighbour sleeps
* The macro powered up as the datasheet gives it, with no initial condition on any cell, so the
* cells never written sit near their balance point on the 0.65 V rail. It prints the smallest
* margin from VVDD at 90 % of VDD to the wordline at 50 % over the first write to each segment,
* the read of word 12 on the edge on which segment 2's keep-alive expires, and the read of
* word 13 one edge after it, with VVDD3 dragged below VRET by VVDD2's fall.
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

.param vdd=1.2 vret=0.65
.option rshunt=1e12

* power-up: VDD and VDDA from 1 to 2 ns, then VRET from 4 to 5 ns; SLEEP is high and CLK low from the start
vdd VDD 0 pwl(0 0 1n 0 2n {vdd})
vdda VDDA 0 pwl(0 0 1n 0 2n {vdd})
vret VRET_SOURCE 0 pwl(0 0 4n 0 5n {vret})
rvret VRET_SOURCE VRET 100
vkeepalive VDD_KEEPALIVE 0 pwl(0 0 1n 0 2n {vdd})
vbench VBENCH 0 pwl(0 0 1n 0 2n {vdd})

.include stimulus/wake_race.spice
xpins clk_in ce_in we_in a3_in a2_in a1_in a0_in d15_in d14_in d13_in d12_in d11_in d10_in
+ d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in sleep_in
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SLEEP VBENCH 0 macro_pins

* keepalive as routed, on the kit's standard-cell transistors, so that each segment's expiry
* lands where the macro puts it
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
save v(CLK) v(SLEEP) v(WE) v(A3) v(A2) v(A1) v(A0) v(mark) v(w15) v(w14) v(w13) v(w12) v(w11) v(w10)
+ v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2) v(w1) v(w0) v(Q15) v(Q14) v(Q13) v(Q12) v(Q11)
+ v(Q10) v(Q9) v(Q8) v(Q7) v(Q6) v(Q5) v(Q4) v(Q3) v(Q2) v(Q1) v(Q0) v(xdut.VVDD3) v(xdut.VVDD2)
+ v(xdut.VVDD1) v(xdut.VVDD0) v(xdut.HDR_B3) v(xdut.HDR_B2) v(xdut.HDR_B1) v(xdut.HDR_B0)
+ v(xdut.WL15) v(xdut.WL14) v(xdut.WL13) v(xdut.WL12) v(xdut.WL11) v(xdut.WL10) v(xdut.WL9)
+ v(xdut.WL8) v(xdut.WL7) v(xdut.WL6) v(xdut.WL5) v(xdut.WL4) v(xdut.WL3) v(xdut.WL2) v(xdut.WL1)
+ v(xdut.WL0)
* a 20 ps largest step: in a copy of the first 53 ns at ss the first writes' margins moved by
* under 2 ps from 20 to 10 ps and from 10 to 5 ps
tran 20p 293n
wrdata wake_race.txt v(CLK) v(SLEEP) v(WE) v(A3) v(A2) v(A1) v(A0) v(mark) v(w15) v(w14) v(w13)
+ v(w12) v(w11) v(w10) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2) v(w1) v(w0) v(Q15) v(Q14)
+ v(Q13) v(Q12) v(Q11) v(Q10) v(Q9) v(Q8) v(Q7) v(Q6) v(Q5) v(Q4) v(Q3) v(Q2) v(Q1) v(Q0)
+ v(xdut.VVDD3) v(xdut.VVDD2) v(xdut.VVDD1) v(xdut.VVDD0) v(xdut.HDR_B3) v(xdut.HDR_B2)
+ v(xdut.HDR_B1) v(xdut.HDR_B0) v(xdut.WL15) v(xdut.WL14) v(xdut.WL13) v(xdut.WL12) v(xdut.WL11)
+ v(xdut.WL10) v(xdut.WL9) v(xdut.WL8) v(xdut.WL7) v(xdut.WL6) v(xdut.WL5) v(xdut.WL4) v(xdut.WL3)
+ v(xdut.WL2) v(xdut.WL1) v(xdut.WL0)
.endc
.end
