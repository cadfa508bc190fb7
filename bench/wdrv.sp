* dabram wdrv: write driver edges into one column of 16 cells, neighbour opposite
.include ../spice/dabram_bitcell.spice
.include ../spice/dabram_wdrv.spice
.include ../spice/dabram_sense.spice
.param vdd=0.8
.csparam vddc={vdd}
.option method=gear

* ----------------------------------------------------------------------------
* supplies and two mirrored columns
* ----------------------------------------------------------------------------
* Cell 0 of each column is the row being written, the other 15 hold their
* data with the write wordline low. The neighbour column is written with the
* opposite data, and each column carries its sense leaf, whose Metal2 feed
* is part of the write bitlines.
VDD  vdd  0 {vdd}
VSS  vss  0 0
VWWL wwl  0 {vdd}
VOFF wwlo 0 0
VRWL rwl  0 0
VRBL rbl  0 {vdd}
XC0   wbl   wblb   rbl wwl  rwl vdd vdd vss dabram_bitcell
XC1   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC2   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC3   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC4   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC5   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC6   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC7   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC8   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC9   wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC10  wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC11  wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC12  wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC13  wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC14  wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XC15  wbl   wblb   rbl wwlo rwl vdd vdd vss dabram_bitcell
XS rbl wbl wblb vdd vss q vdd vss dabram_sense
XN0   nwbl  nwblb  rbl wwl  rwl vdd vdd vss dabram_bitcell
XN1   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN2   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN3   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN4   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN5   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN6   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN7   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN8   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN9   nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN10  nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN11  nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN12  nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN13  nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN14  nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XN15  nwbl  nwblb  rbl wwlo rwl vdd vdd vss dabram_bitcell
XSN rbl nwbl nwblb vdd vss qn vdd vss dabram_sense
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xn0.q)={vdd} v(xn0.qb)=0

* ----------------------------------------------------------------------------
* drivers, D through 2 kOhm with 1 ns edges, the neighbour's D opposite
* ----------------------------------------------------------------------------
XDRV  d  wbl  wblb  vdd vss dabram_wdrv
XDRVN dn nwbl nwblb vdd vss dabram_wdrv
VD  ds  0 pwl(0 0 2n 0 3n {vdd} 12n {vdd} 13n 0)
VDN dns 0 pwl(0 {vdd} 2n {vdd} 3n 0 12n 0 13n {vdd})
RD  ds  d  2k
RDN dns dn 2k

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
