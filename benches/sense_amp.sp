linebuf sense amplifier and output latch: SAE to Q with 50 mV on the bitlines, both polarities
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/sense_amp.spice
.include ../build/netlist/dout.spice

.param vdd=1.2
.param vcm={vdd-0.1} split=0.05

vdd VDD 0 {vdd}
vss VSS 0 0

* SAE from a one-sixteenth share of the control block's last SAE inverter
vsae sae_in 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd}
+ 6.5n {vdd} 6.55n 0 7.5n 0 7.55n {vdd} 10.5n {vdd} 10.55n 0 11.5n 0 11.55n {vdd})
xsaen SAE sae_in VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xsaep SAE sae_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
csae SAE VSS 0.6f

* bitlines: a read of 1, a read of 0, then the same 0 again
vbl bl_in 0 pwl(0 {vdd} 1n {vdd} 1.3n {vcm+split/2} 3.6n {vcm+split/2} 3.9n {vdd}
+ 5n {vdd} 5.3n {vcm-split/2} 7.6n {vcm-split/2} 7.9n {vdd}
+ 9n {vdd} 9.3n {vcm-split/2} 11.6n {vcm-split/2} 11.9n {vdd})
vblb blb_in 0 pwl(0 {vdd} 1n {vdd} 1.3n {vcm-split/2} 3.6n {vcm-split/2} 3.9n {vdd}
+ 5n {vdd} 5.3n {vcm+split/2} 7.6n {vcm+split/2} 7.9n {vdd}
+ 9n {vdd} 9.3n {vcm+split/2} 11.6n {vcm+split/2} 11.9n {vdd})
rbl bl_in BL 5k
rblb blb_in BLB 5k

* the rest of the column's bitline: 8 fF of wiring and 4 fF of cell, precharge and write-driver junctions
cbl BL VSS 12f
cblb BLB VSS 12f

xsense BL BLB SAE SO SOB VDD VSS sense_amp
xdout SO SOB Q VDD VSS dout
cq Q VSS 10f

.ic v(Q)=0 v(xdout.QB)={vdd}
.option method=gear reltol=1e-4

.control
save v(VDD) v(SAE) v(BL) v(BLB) v(SO) v(SOB) v(Q) v(xdout.QB)
tran 2p 12n

meas tran supply find v(VDD) at=1n
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply
let dbl = v(BL) - v(BLB)
let dso = abs(v(SO) - v(SOB))
let dlatch = abs(v(Q) - v(xdout.QB))

* read of 1
meas tran tsae1 when v(SAE)=$&half rise=1
meas tran dv1 find dbl at=$&tsae1
meas tran tq1 when v(Q)=$&high rise=1 from=$&tsae1
let tcheck = tsae1 - 0.1n
meas tran latch1 find dlatch at=$&tcheck
let tcheck = tsae1 + 0.9n
meas tran so1 find dso at=$&tcheck

* read of 0
meas tran tsae2 when v(SAE)=$&half rise=2
meas tran dv2 find dbl at=$&tsae2
meas tran tq0 when v(Q)=$&low fall=1 from=$&tsae2
let tcheck = tsae2 - 0.1n
meas tran latch2 find dlatch at=$&tcheck
let tcheck = tsae2 + 0.9n
meas tran so2 find dso at=$&tcheck

* same value again, Q must not move
meas tran tsae3 when v(SAE)=$&half rise=3
let tcheck = tsae3 + 1n
meas tran qpeak max v(Q) from=$&tsae3 to=$&tcheck

let dv_read1_mv = 1000 * dv1
let dv_read0_mv = -1000 * dv2
let latch_split_pct = 100 * min(latch1, latch2) / supply
let so_split_pct = 100 * min(so1, so2) / supply
let sae_to_q1_ps = 1e12 * (tq1 - tsae1)
let sae_to_q0_ps = 1e12 * (tq0 - tsae2)
let sae_to_q_ps = max(sae_to_q1_ps, sae_to_q0_ps)
let q_glitch_mv = 1000 * qpeak
echo "dv_read1_mv = $&dv_read1_mv"
echo "dv_read0_mv = $&dv_read0_mv"
echo "latch_split_pct = $&latch_split_pct"
echo "so_split_pct = $&so_split_pct"
echo "q_glitch_mv = $&q_glitch_mv"

* delays count only when the latch started set and the SA resolved both ways
if latch_split_pct < 80 or so_split_pct < 80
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
