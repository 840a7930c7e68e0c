linebuf bitcell leakage by device, cell rail at VDD and at VRET

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vret=0.65
.csparam vdd={vdd}
.csparam vret={vret}
.include ../build/netlist/bitcell.spice
.include ../build/netlist/hdr_slice.spice

vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vcell vvdd 0 {vdd}
vdda vdda 0 {vdd}
xcell bl blb wl vvdd vdda 0 bitcell

* one header slice, off, with its rail at VRET
* A slice serves the four cells of its column in one segment.
vhdr_b hdr_b 0 {vdd}
vslice_rail slice_rail 0 {vret}
vslice_vdda slice_vdda 0 {vdd}
xheader hdr_b slice_rail slice_vdda hdr_slice

* stores 1
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.save v(xcell.q) v(xcell.qb) i(vcell) i(vdda) i(vbl) i(vblb) i(vslice_vdda)
+ @n.xcell.xmpdl.nsg13_lv_nmos[ids] @n.xcell.xmpur.nsg13_lv_pmos[ids]
+ @n.xcell.xmpgl.nsg13_lv_nmos[ids] @n.xcell.xmpgr.nsg13_lv_nmos[ids]

.control
let rails = vector(2)
let rails[0] = vdd
let rails[1] = vret
let supply = vector(2)
let index = 0

* The unit is part of each state's name because ngspice ends a variable name only at a space.
foreach state active_pa retention_pa
  let rail = rails[index]
  alter vcell dc=$&rail
  op

  let split = (v(xcell.q) - v(xcell.qb))/rail
  if split < 0.8
    echo "cell_leak: storage pair split by only $&split of its rail"
    quit 1
  end

  * off devices, in pA
  * MPUL and MPDR are on and only carry these currents, so they are not printed.
  let mpdl = abs(@n.xcell.xmpdl.nsg13_lv_nmos[ids])*1e12
  let mpur = abs(@n.xcell.xmpur.nsg13_lv_pmos[ids])*1e12
  let mpgl = abs(@n.xcell.xmpgl.nsg13_lv_nmos[ids])*1e12
  let mpgr = abs(@n.xcell.xmpgr.nsg13_lv_nmos[ids])*1e12
  echo "mpdl_$state = $&mpdl"
  echo "mpur_$state = $&mpur"
  echo "mpgl_$state = $&mpgl"
  echo "mpgr_$state = $&mpgr"

  * a rail or well that sinks current counts as zero
  let rail_current = -i(vcell)*1e12
  let well_current = -i(vdda)*1e12
  let bitline_current = -(i(vbl) + i(vblb))*1e12
  if rail_current < 0
    let rail_current = 0
  end
  if well_current < 0
    let well_current = 0
  end
  let supply[index] = rail_current + well_current
  let total = supply[index]
  echo "rail_$state = $&rail_current"
  echo "well_$state = $&well_current"
  echo "bitline_$state = $&bitline_current"
  echo "cell_supply_$state = $&total"
  let index = index + 1
end

let ratio = 100*supply[1]/supply[0]
echo "cell_ratio_pct = $&ratio"

* header slice against the four cells it serves
let header = -i(vslice_vdda)*1e12
let header_share = 100*header/(4*supply[0])
let with_header = 100*(4*supply[1] + header)/(4*supply[0])
echo "header_off_pa = $&header"
echo "header_share_pct = $&header_share"
echo "cell_and_header_ratio_pct = $&with_header"
.endc

.end
