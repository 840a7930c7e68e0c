linebuf bitcell hold SNM in retention

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vret=0.65
.csparam vret={vret}
.include ../build/netlist/bitcell.spice

vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vcell vvdd 0 {vret}
vdda vdda 0 {vdd}
xcell bl blb wl vvdd vdda 0 bitcell

* loop break
* Each storage node has its own forcing source behind a resistor that is
* switched between 1 milliohm and 1 teraohm by alter, which keeps the mismatch draw.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q xcell.q 1e12
rforce_qb force_qb xcell.qb 1e-3

.save v(xcell.q) v(xcell.qb)

.control
set wr_singlescale
set wr_vecnames
let top = vret

dc vforce_qb 0 $&top 1m
wrdata hold_snm.qb.dat v(xcell.qb) v(xcell.q)
alter rforce_qb 1e12
alter rforce_q 1e-3
dc vforce_q 0 $&top 1m
wrdata hold_snm.q.dat v(xcell.qb) v(xcell.q)
.endc

.end
