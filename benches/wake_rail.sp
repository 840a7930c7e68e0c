linebuf segment wake, VVDD from VRET to 90 % of VDD through 16 header slices

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vret=0.65
.csparam vdd={vdd}
.csparam vret={vret}
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vret vret 0 {vret}
vss vss 0 0

* one column of the segment
* The bitlines stay at VDD through the precharge and the wordlines stay low,
* so both are tied to the rails here.
.subckt segment_column hdr_b vvdd vdd vdda vss
xr0 vdd vdd vss vvdd vdda vss bitcell
xr1 vdd vdd vss vvdd vdda vss bitcell
xr2 vdd vdd vss vvdd vdda vss bitcell
xr3 vdd vdd vss vvdd vdda vss bitcell
xheader hdr_b vvdd vdda hdr_slice
.ic v(xr0.q)={vret} v(xr0.qb)=0 v(xr1.q)={vret} v(xr1.qb)=0
+ v(xr2.q)=0 v(xr2.qb)={vret} v(xr3.q)=0 v(xr3.qb)={vret}
.ends

* segment of 16 columns
xc0 hdr_b vvdd vdd vdda vss segment_column
xc1 hdr_b vvdd vdd vdda vss segment_column
xc2 hdr_b vvdd vdd vdda vss segment_column
xc3 hdr_b vvdd vdd vdda vss segment_column
xc4 hdr_b vvdd vdd vdda vss segment_column
xc5 hdr_b vvdd vdd vdda vss segment_column
xc6 hdr_b vvdd vdd vdda vss segment_column
xc7 hdr_b vvdd vdd vdda vss segment_column
xc8 hdr_b vvdd vdd vdda vss segment_column
xc9 hdr_b vvdd vdd vdda vss segment_column
xc10 hdr_b vvdd vdd vdda vss segment_column
xc11 hdr_b vvdd vdd vdda vss segment_column
xc12 hdr_b vvdd vdd vdda vss segment_column
xc13 hdr_b vvdd vdd vdda vss segment_column
xc14 hdr_b vvdd vdd vdda vss segment_column
xc15 hdr_b vvdd vdd vdda vss segment_column
cvvdd vvdd vss 32f
chdr_b hdr_b vss 10f

* retention switch
xretention vvdd retg vret vdda sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* gate drivers
* RETG rises 200 ps before HDR_B falls, as break-before-make requires.
vretain retain vss pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
xretain_p retg retain vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xretain_n retg retain vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
vsleep sleep vss pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
xsleep_p sleep_b sleep vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xsleep_n sleep_b sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xheader_p hdr_b sleep_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xheader_n hdr_b sleep_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ic v(vvdd)={vret} v(hdr_b)={vdd} v(sleep_b)=0 v(retg)=0

.save v(vvdd) v(hdr_b) v(retg)
+ v(xc0.xr0.q) v(xc0.xr0.qb) v(xc0.xr1.q) v(xc0.xr1.qb) v(xc0.xr2.q) v(xc0.xr2.qb) v(xc0.xr3.q) v(xc0.xr3.qb)
+ v(xc1.xr0.q) v(xc1.xr0.qb) v(xc1.xr1.q) v(xc1.xr1.qb) v(xc1.xr2.q) v(xc1.xr2.qb) v(xc1.xr3.q) v(xc1.xr3.qb)
+ v(xc2.xr0.q) v(xc2.xr0.qb) v(xc2.xr1.q) v(xc2.xr1.qb) v(xc2.xr2.q) v(xc2.xr2.qb) v(xc2.xr3.q) v(xc2.xr3.qb)
+ v(xc3.xr0.q) v(xc3.xr0.qb) v(xc3.xr1.q) v(xc3.xr1.qb) v(xc3.xr2.q) v(xc3.xr2.qb) v(xc3.xr3.q) v(xc3.xr3.qb)
+ v(xc4.xr0.q) v(xc4.xr0.qb) v(xc4.xr1.q) v(xc4.xr1.qb) v(xc4.xr2.q) v(xc4.xr2.qb) v(xc4.xr3.q) v(xc4.xr3.qb)
+ v(xc5.xr0.q) v(xc5.xr0.qb) v(xc5.xr1.q) v(xc5.xr1.qb) v(xc5.xr2.q) v(xc5.xr2.qb) v(xc5.xr3.q) v(xc5.xr3.qb)
+ v(xc6.xr0.q) v(xc6.xr0.qb) v(xc6.xr1.q) v(xc6.xr1.qb) v(xc6.xr2.q) v(xc6.xr2.qb) v(xc6.xr3.q) v(xc6.xr3.qb)
+ v(xc7.xr0.q) v(xc7.xr0.qb) v(xc7.xr1.q) v(xc7.xr1.qb) v(xc7.xr2.q) v(xc7.xr2.qb) v(xc7.xr3.q) v(xc7.xr3.qb)
+ v(xc8.xr0.q) v(xc8.xr0.qb) v(xc8.xr1.q) v(xc8.xr1.qb) v(xc8.xr2.q) v(xc8.xr2.qb) v(xc8.xr3.q) v(xc8.xr3.qb)
+ v(xc9.xr0.q) v(xc9.xr0.qb) v(xc9.xr1.q) v(xc9.xr1.qb) v(xc9.xr2.q) v(xc9.xr2.qb) v(xc9.xr3.q) v(xc9.xr3.qb)
+ v(xc10.xr0.q) v(xc10.xr0.qb) v(xc10.xr1.q) v(xc10.xr1.qb) v(xc10.xr2.q) v(xc10.xr2.qb) v(xc10.xr3.q) v(xc10.xr3.qb)
+ v(xc11.xr0.q) v(xc11.xr0.qb) v(xc11.xr1.q) v(xc11.xr1.qb) v(xc11.xr2.q) v(xc11.xr2.qb) v(xc11.xr3.q) v(xc11.xr3.qb)
+ v(xc12.xr0.q) v(xc12.xr0.qb) v(xc12.xr1.q) v(xc12.xr1.qb) v(xc12.xr2.q) v(xc12.xr2.qb) v(xc12.xr3.q) v(xc12.xr3.qb)
+ v(xc13.xr0.q) v(xc13.xr0.qb) v(xc13.xr1.q) v(xc13.xr1.qb) v(xc13.xr2.q) v(xc13.xr2.qb) v(xc13.xr3.q) v(xc13.xr3.qb)
+ v(xc14.xr0.q) v(xc14.xr0.qb) v(xc14.xr1.q) v(xc14.xr1.qb) v(xc14.xr2.q) v(xc14.xr2.qb) v(xc14.xr3.q) v(xc14.xr3.qb)
+ v(xc15.xr0.q) v(xc15.xr0.qb) v(xc15.xr1.q) v(xc15.xr1.qb) v(xc15.xr2.q) v(xc15.xr2.qb) v(xc15.xr3.q) v(xc15.xr3.qb)

.tran 2p 1.5n

.control
run

* start state, just before the wake edge
* A failed meas keeps the value it had, so each result starts from -1 and is checked.
let t_start = 0.5e-9
let vvdd_start = -1
let hdr_b_start = -1
let retg_start = -1
meas tran vvdd_start find v(vvdd) at=$&t_start
meas tran hdr_b_start find v(hdr_b) at=$&t_start
meas tran retg_start find v(retg) at=$&t_start
if abs(vvdd_start - vret) > 0.05 or hdr_b_start < 0.9*vdd or retg_start < 0.9*vdd
  echo "wake_rail: segment not held in retention at the wake edge"
  quit 1
end

* every storage pair split, rows 0 and 1 holding 1 and rows 2 and 3 holding 0
* The [0] selector ends the loop variable's name before the dot.
let t_end = 1.45e-9
let worst_start = 1
let worst_end = 1
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3
    let q_start = -1
    let qb_start = -1
    let q_end = -1
    let qb_end = -1
    meas tran q_start find v(xc$column[0].xr$row[0].q) at=$&t_start
    meas tran qb_start find v(xc$column[0].xr$row[0].qb) at=$&t_start
    meas tran q_end find v(xc$column[0].xr$row[0].q) at=$&t_end
    meas tran qb_end find v(xc$column[0].xr$row[0].qb) at=$&t_end
    if q_start < 0 or qb_start < 0 or q_end < 0 or qb_end < 0
      echo "wake_rail: no storage node voltage for column $column row $row"
      quit 1
    end
    let sign = 1
    if $row > 1
      let sign = -1
    end
    let split_start = sign*(q_start - qb_start)/vret
    let split_end = sign*(q_end - qb_end)/vdd
    if split_start < worst_start
      let worst_start = split_start
    end
    if split_end < worst_end
      let worst_end = split_end
    end
  end
end
if worst_start < 0.8 or worst_end < 0.8
  echo "wake_rail: a storage pair split by only $&worst_start in retention and $&worst_end awake"
  quit 1
end

* wake time
let half = 0.5*vdd
let rail_90 = 0.9*vdd
let rail_10 = 0.1*vdd
let t_header = -1
let t_rail = -1
let t_fall = -1
meas tran t_header when v(hdr_b)=$&half fall=1
meas tran t_rail when v(vvdd)=$&rail_90 rise=1
meas tran t_fall trig v(hdr_b) val=$&rail_90 fall=1 targ v(hdr_b) val=$&rail_10 fall=1
if t_header < 0 or t_rail < 0 or t_fall < 0
  echo "wake_rail: the header edge or the rail crossing is missing"
  quit 1
end
let wake_ps = (t_rail - t_header)*1e12
let hdr_b_fall_ps = t_fall*1e12
let split_retention_pct = 100*worst_start
let split_awake_pct = 100*worst_end
echo "wake_ps = $&wake_ps"
echo "hdr_b_fall_ps = $&hdr_b_fall_ps"
echo "split_retention_pct = $&split_retention_pct"
echo "split_awake_pct = $&split_awake_pct"
.endc

.end
