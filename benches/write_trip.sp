linebuf static write trip: bitline voltage at which a cell flips with its wordline high, both sides
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/bitcell.spice

.param vdd=1.2

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vss VSS 0 0

* each swept line comes from a kit inverter, the other line and the wordline sit at VDD
vsweep sweep 0 0
xzero_n bl_zero sweep VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xzero_p bl_zero sweep VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xone_n blb_one sweep VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xone_p blb_one sweep VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1

* one cell written to 0 through BL, one written to 1 through BLB
xzero bl_zero VDD VDD VDD VDDA VSS bitcell
xone VDD blb_one VDD VDD VDDA VSS bitcell
.nodeset v(xzero.Q)={vdd} v(xzero.QB)=0 v(xone.Q)=0 v(xone.QB)={vdd}
.option method=gear reltol=1e-4

.control
dc vsweep 0 1.4 0.5m
let zero = v(xzero.Q) - v(xzero.QB)
let one = v(xone.QB) - v(xone.Q)

* both cells hold their state with the lines at VDD
meas dc held_zero find zero at=0
meas dc held_one find one at=0

let trip_zero = -1
let trip_one = -1
meas dc trip_zero find v(bl_zero) when zero=0 fall=1
meas dc trip_one find v(blb_one) when one=0 fall=1
meas dc supply find v(VDD) at=0

if held_zero < 0.8 * supply or held_one < 0.8 * supply
  echo "write_trip: a cell does not hold its state with both lines at VDD"
  quit 1
end
if trip_zero < 0 or trip_one < 0
  echo "write_trip: a cell never flips"
  quit 1
end

let trip_zero_mv = 1000 * trip_zero
let trip_one_mv = 1000 * trip_one
let write_trip_mv = min(trip_zero_mv, trip_one_mv)
echo "trip_zero_mv = $&trip_zero_mv"
echo "trip_one_mv = $&trip_one_mv"
echo "write_trip_mv = $&write_trip_mv"
.endc
.end
