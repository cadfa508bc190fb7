* dabram column: read-column trip time and latch lead under mismatch
.include ../spice/dabram_bitcell.spice
.include ../spice/dabram_sense.spice
.param vdd=0.8
.param tread=3n
.param tsae=28n
.csparam vddc={vdd}
.option method=gear noinit

* ----------------------------------------------------------------------------
* supplies and idle write lines
* ----------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VSS    vss    0 0
VWWL   wwl    0 0
VRWLO  rwloff 0 0
VWBL   wbl    0 0
VWBLB  wblb   0 {vdd}

* ----------------------------------------------------------------------------
* column, cell 0 reads a 0 over 15 cells holding 1
* ----------------------------------------------------------------------------
XC0  wbl wblb rbl wwl rwl    vdd vdd vss dabram_bitcell
XC1  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC2  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC3  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC4  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC5  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC6  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC7  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC8  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC9  wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC10 wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC11 wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC12 wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC13 wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC14 wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
XC15 wbl wblb rbl wwl rwloff vdd vdd vss dabram_bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

* the other 15 cells of the accessed row
CRWL   rwl 0 21f

XSENSE rbl wbl wblb preb sae q vdd vss dabram_sense
CQ     q 0 10f
* output latch starts at 1, opposite to the value read
.ic v(xsense.ql)=0 v(xsense.qlb)={vdd}

* ----------------------------------------------------------------------------
* trip probe
* ----------------------------------------------------------------------------
* A fixture switch forces RBL in the DC sweep alone, with SAE low, and the
* trip is read where the latch's own S and SB cross. It opens 0.1 ns into
* every transient, at 1e15 ohm, and adds no capacitance.
VPROBE  probe_src 0 {vdd}
VPROBEC probe_on  0 pwl(0 1 0.1n 1 0.2n 0)
SPROBE  rbl probe_src probe_on 0 probe_switch
.model probe_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* ----------------------------------------------------------------------------
* controls through 2 kOhm, 1 ns edges
* ----------------------------------------------------------------------------
VPRE pres 0 pwl(0 0 {tread-1.5n} 0 {tread-0.5n} {vdd})
VRWL rwls 0 pwl(0 0 {tread} 0 {tread+1n} {vdd} {tsae+2n} {vdd} {tsae+3n} 0)
VSAE saes 0 pwl(0 0 {tsae-0.5n} 0 {tsae+0.5n} {vdd})
RPRE pres preb 2k
RRWL rwls rwl  2k
RSAE saes sae  2k

.save v(rbl) v(rwl) v(sae) v(q) v(xsense.s) v(xsense.sb)

.control
* Results cross analyses in shell variables, because each analysis opens a
* new plot and the vectors of the last one go out of reach.
let vdd = vddc
let half = vdd / 2

* ----------------------------------------------------------------------------
* trip of the deciding latch, then a slow read
* ----------------------------------------------------------------------------
* The trip voltage is where this latch's own S and SB cross, taken in the
* same run, because another instance would be another mismatch draw.
dc VPROBE 0 $&vdd 1m
meas dc trip_v find v(xsense.s) when v(xsense.sb)=v(xsense.s)
set tripv = $&trip_v
alterparam tsae = 28n
reset
tran 20p 36n
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_trip when v(rbl)=$tripv fall=1
meas tran q_slow find v(q) at=35.9n
set trwl = $&t_rwl
set tx = $&t_trip
set slow_ok = 0
if q_slow < half
  set slow_ok = 1
end

* ----------------------------------------------------------------------------
* earliest SAE that still reads 0, by bisection on the SAE lead
* ----------------------------------------------------------------------------
* A lead of -3 ns (SAE 3 ns after the trip) must read right and a lead of
* 1.5 ns must read wrong, or the sample gives no figure.
set pass = -3n
set fail = 1.5n
set ends_ok = 1
set best = 0
foreach lead -3e-9 1.5e-9
  let tsae = $tx - ($lead)
  let tstop = tsae + 4n
  set tsae = $&tsae
  set tstop = $&tstop
  let x = tstop - 0.1n
  set tend = $&x
  alterparam tsae = $tsae
  reset
  tran 20p $tstop
  meas tran q_end find v(q) at=$tend
  meas tran t_sae when v(sae)=$&half rise=1
  if q_end < half
    if $lead > 0
      set ends_ok = 0
    end
    let x = ($tx - t_sae) * 1e9
    set best = $&x
  else
    if $lead < 0
      set ends_ok = 0
    end
  end
end
repeat 7
  let lead = ($pass + $fail) / 2
  let tsae = $tx - lead
  let tstop = tsae + 4n
  set lead = $&lead
  set tsae = $&tsae
  set tstop = $&tstop
  let x = tstop - 0.1n
  set tend = $&x
  alterparam tsae = $tsae
  reset
  tran 20p $tstop
  meas tran q_end find v(q) at=$tend
  meas tran t_sae when v(sae)=$&half rise=1
  if q_end < half
    set pass = $lead
    let x = ($tx - t_sae) * 1e9
    set best = $&x
  else
    set fail = $lead
  end
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
* decide_ns is RWL to the earliest SAE that reads right: the trip time less
* the latch lead, whose spread the kept margin must cover.
let trip_ns = ($tx - $trwl) * 1e9
let lead_ns = $best
let decide_ns = trip_ns - lead_ns
echo "trip_v = $tripv"
if $slow_ok * $ends_ok > 0
  echo "trip_ns = $&trip_ns"
  echo "lead_ns = $&lead_ns"
  echo "decide_ns = $&decide_ns"
else
  echo "the slow read or an end of the SAE bisection read wrongly, so no figure is given"
end
.endc
