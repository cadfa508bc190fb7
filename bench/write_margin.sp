* dabram write_margin: write-bitline level at which a stored 1 flips
.include ../spice/dabram_bitcell.spice
.param vdd=0.8

* ----------------------------------------------------------------------------
* one cell, wordline on, header on
* ----------------------------------------------------------------------------
VDD   vdd  0 {vdd}
VSS   vss  0 0
VWWL  wwl  0 {vdd}
VRWL  rwl  0 0
VRBL  rbl  0 {vdd}
VWBLB wblb 0 {vdd}
VWBL  wbl  0 {vdd}
VSTART start 0 {vdd}
XCELL wbl wblb rbl wwl rwl vdd vdd vss dabram_bitcell

* the sweep starts from a stored 1 and follows it down
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
op
let vdd_sweep = v(start)
dc VWBL $&vdd_sweep 0 -0.001
let half = v(vdd)[0] / 2
meas dc flip_v find v(wbl) when v(xcell.q)=$&half fall=1
let write_margin_mv = flip_v * 1000
print write_margin_mv
.endc
