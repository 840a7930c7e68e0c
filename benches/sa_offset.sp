linebuf sense amplifier offset in the column: slow bitline ramp with SAE fired every 3 ns
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice
.include ../build/netlist/precharge.spice
.include ../build/netlist/sense_amp.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/dout.spice
.include ../spice/column.spice

.param vdd=1.2
.param vcm={vdd-0.1} dvmax=0.06 tstart=1n period=3n cycles=48

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vss VSS 0 0

* every wordline low, precharge and write driver off, all four segments awake
xcolumn VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VVDD3 VVDD2 VVDD1 VVDD0 VDD SAE VSS VSS VDD SO SOB BL BLB VDD VDDA VSS column

* BL - BLB ramps from -dvmax to +dvmax, 2.5 mV a cycle, through the source resistance; 60 mV is near 5 sigma of the extracted offset
vbl bl_in 0 pwl(0 {vcm-dvmax/2} {tstart} {vcm-dvmax/2} {tstart+cycles*period} {vcm+dvmax/2})
vblb blb_in 0 pwl(0 {vcm+dvmax/2} {tstart} {vcm+dvmax/2} {tstart+cycles*period} {vcm-dvmax/2})
rbl bl_in BL 5k
rblb blb_in BLB 5k

* SAE high 1.5 ns and low 1.5 ns. A near-balanced input at ss needs more than 0.8 ns to resolve,
* and a shorter reset leaves part of the last decision on the latch.
vsae sae_in 0 pulse({vdd} 0 {tstart+0.5n} 50p 50p 1.5n {period})
* one sixteenth of the 6/9 um SAE driver in ctrl
xsaen SAE sae_in VSS VSS sg13_lv_nmos w=0.375u l=0.13u ng=1 m=1
xsaep SAE sae_in VDD VDD sg13_lv_pmos w=0.5625u l=0.13u ng=1 m=1
csae SAE VSS 0.6f

xdout SO SOB Q VDD VSS dout
cq Q VSS 10f

* rows alternate, so the leakage of eight cells sits on each line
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
save v(VDD) v(SAE) v(BL) v(BLB) v(SOB) v(Q) v(xdout.QB)
+ v(xcolumn.xcell0.Q) v(xcolumn.xcell0.QB) v(xcolumn.xcell1.Q) v(xcolumn.xcell1.QB)
+ v(xcolumn.xcell2.Q) v(xcolumn.xcell2.QB) v(xcolumn.xcell3.Q) v(xcolumn.xcell3.QB)
+ v(xcolumn.xcell4.Q) v(xcolumn.xcell4.QB) v(xcolumn.xcell5.Q) v(xcolumn.xcell5.QB)
+ v(xcolumn.xcell6.Q) v(xcolumn.xcell6.QB) v(xcolumn.xcell7.Q) v(xcolumn.xcell7.QB)
+ v(xcolumn.xcell8.Q) v(xcolumn.xcell8.QB) v(xcolumn.xcell9.Q) v(xcolumn.xcell9.QB)
+ v(xcolumn.xcell10.Q) v(xcolumn.xcell10.QB) v(xcolumn.xcell11.Q) v(xcolumn.xcell11.QB)
+ v(xcolumn.xcell12.Q) v(xcolumn.xcell12.QB) v(xcolumn.xcell13.Q) v(xcolumn.xcell13.QB)
+ v(xcolumn.xcell14.Q) v(xcolumn.xcell14.QB) v(xcolumn.xcell15.Q) v(xcolumn.xcell15.QB)

* a long print step lets the solver stride over the slow ramp between SAE pulses
tran 200p 146n

meas tran supply find v(VDD) at=1n
let half = 0.5 * supply
let decided = 0.2 * supply

* storage pairs at the first SAE: 16 cells and the output latch
meas tran tfirst when v(SAE)=$&half rise=1
let pair = abs(v(Q) - v(xdout.QB))
meas tran split_first find pair at=$&tfirst
let worst = split_first
* cell nodes written out, because signoff renames them for the extracted column only as literals
let pair = abs(v(xcolumn.xcell0.Q) - v(xcolumn.xcell0.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell1.Q) - v(xcolumn.xcell1.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell2.Q) - v(xcolumn.xcell2.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell3.Q) - v(xcolumn.xcell3.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell4.Q) - v(xcolumn.xcell4.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell5.Q) - v(xcolumn.xcell5.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell6.Q) - v(xcolumn.xcell6.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell7.Q) - v(xcolumn.xcell7.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell8.Q) - v(xcolumn.xcell8.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell9.Q) - v(xcolumn.xcell9.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell10.Q) - v(xcolumn.xcell10.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell11.Q) - v(xcolumn.xcell11.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell12.Q) - v(xcolumn.xcell12.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell13.Q) - v(xcolumn.xcell13.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell14.Q) - v(xcolumn.xcell14.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let pair = abs(v(xcolumn.xcell15.Q) - v(xcolumn.xcell15.QB))
let split_first = 0
meas tran split_first find pair at=$&tfirst
if split_first < worst
  let worst = split_first
end
let storage_split_pct = 100 * worst / supply
echo "storage_split_pct = $&storage_split_pct"

* first cycle whose SOB falls, that is the first decision for BL, and the differential at its SAE edge and the one before
meas tran tflip when v(SOB)=$&decided fall=1
let cycle = floor((tflip - tfirst) / 3n) + 1
let before = cycle - 1
meas tran tafter when v(SAE)=$&half rise=$&cycle
meas tran tbefore when v(SAE)=$&half rise=$&before
let dbl = v(BL) - v(BLB)
meas tran dvafter find dbl at=$&tafter
meas tran dvbefore find dbl at=$&tbefore
let offset = 500 * (dvafter + dvbefore)
if storage_split_pct < 80 or cycle < 2
  echo "offset_mv = failed"
else
  echo "offset_mv = $&offset"
end
.endc
.end
