* dabram wdrv: write driver edges into one column of 16 cells
.include ../spice/dabram_bitcell.spice
.include ../spice/dabram_wdrv.spice
.param vdd=0.8
.csparam vddc={vdd}
.option method=gear

* ----------------------------------------------------------------------------
* supplies and the column
* ----------------------------------------------------------------------------
* Cell 0 is the row being written, the other 15 hold their data with the
* write wordline low.
VDD  vdd  0 {vdd}
VSS  vss  0 0
VWWL wwl  0 {vdd}
VOFF wwlo 0 0
VRWL rwl  0 0
VRBL rbl  0 {vdd}
XC0  wbl wblb rbl wwl  rwl vdd vdd vss dabram_bitcell
XC1  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC2  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC3  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC4  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC5  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC6  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC7  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC8  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC9  wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC10 wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC11 wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC12 wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC13 wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC14 wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
XC15 wbl wblb rbl wwlo rwl vdd vdd vss dabram_bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd}

* ----------------------------------------------------------------------------
* driver, D through 2 kOhm with 1 ns edges
* ----------------------------------------------------------------------------
XDRV d wbl wblb vdd vss dabram_wdrv
* The bitlines cross the sense column on Metal2 drawn in the core, not in
* either leaf, so that wire is added here (extracted from dabram_stack).
XCWBL  wbl  vss cparasitic c=1.5f
XCWBLB wblb vss cparasitic c=3.5f
VD  ds 0 pwl(0 0 2n 0 3n {vdd} 12n {vdd} 13n 0)
RD  ds d 2k

.save v(d) v(wbl) v(wblb)

.control
let vdd = vddc
let low = 0.1 * vdd
let high = 0.9 * vdd
tran 5p 22n
meas tran wbl_rise  trig v(wbl)  val=$&low  rise=1 targ v(wbl)  val=$&high rise=1
meas tran wbl_fall  trig v(wbl)  val=$&high fall=1 targ v(wbl)  val=$&low  fall=1
meas tran wblb_fall trig v(wblb) val=$&high fall=1 targ v(wblb) val=$&low  fall=1
meas tran wblb_rise trig v(wblb) val=$&low  rise=1 targ v(wblb) val=$&high rise=1
let wbl_rise_ns = wbl_rise * 1e9
let wbl_fall_ns = wbl_fall * 1e9
let wblb_rise_ns = wblb_rise * 1e9
let wblb_fall_ns = wblb_fall * 1e9
let edge_ns = wbl_rise_ns
if wbl_fall_ns > edge_ns
  let edge_ns = wbl_fall_ns
end
if wblb_rise_ns > edge_ns
  let edge_ns = wblb_rise_ns
end
if wblb_fall_ns > edge_ns
  let edge_ns = wblb_fall_ns
end
print wbl_rise_ns wbl_fall_ns wblb_rise_ns wblb_fall_ns edge_ns
.endc
