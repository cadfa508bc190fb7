* dabram sense: precharge, sense latch and output on a 16-cell column
.include ../spice/dabram_bitcell.spice
.include ../spice/dabram_sense.spice
.param vdd=0.8
.param state=0
.param trwl=3n
.param tsae=28n
.csparam vddc={vdd}
.option method=gear noinit

* ----------------------------------------------------------------------------
* supplies and write lines
* ----------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VSS    vss    0 0
VWWL   wwl    0 0
VRWLO  rwloff 0 0
VWBL   wbl    0 {vdd}
VWBLB  wblb   0 {vdd}

* ----------------------------------------------------------------------------
* column, cell 0 read
* ----------------------------------------------------------------------------
* state 0 reads a 0 from cell 0 with the other cells at 1, state 1 the reverse
XC0  wbl wblb rbl wwl rwl vdd vdd vss dabram_bitcell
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
.ic v(xc0.q)={state*vdd} v(xc0.qb)={(1-state)*vdd}
.ic v(xc1.q)={(1-state)*vdd} v(xc1.qb)={state*vdd}
.ic v(xc2.q)={(1-state)*vdd} v(xc2.qb)={state*vdd}
.ic v(xc3.q)={(1-state)*vdd} v(xc3.qb)={state*vdd}
.ic v(xc4.q)={(1-state)*vdd} v(xc4.qb)={state*vdd}
.ic v(xc5.q)={(1-state)*vdd} v(xc5.qb)={state*vdd}
.ic v(xc6.q)={(1-state)*vdd} v(xc6.qb)={state*vdd}
.ic v(xc7.q)={(1-state)*vdd} v(xc7.qb)={state*vdd}
.ic v(xc8.q)={(1-state)*vdd} v(xc8.qb)={state*vdd}
.ic v(xc9.q)={(1-state)*vdd} v(xc9.qb)={state*vdd}
.ic v(xc10.q)={(1-state)*vdd} v(xc10.qb)={state*vdd}
.ic v(xc11.q)={(1-state)*vdd} v(xc11.qb)={state*vdd}
.ic v(xc12.q)={(1-state)*vdd} v(xc12.qb)={state*vdd}
.ic v(xc13.q)={(1-state)*vdd} v(xc13.qb)={state*vdd}
.ic v(xc14.q)={(1-state)*vdd} v(xc14.qb)={state*vdd}
.ic v(xc15.q)={(1-state)*vdd} v(xc15.qb)={state*vdd}

XSENSE rbl wbl wblb preb sae q vdd vss dabram_sense
CQ     q 0 10f
* output latch starts opposite to the value read
.ic v(xsense.ql)={(1-state)*vdd} v(xsense.qlb)={state*vdd}

* ----------------------------------------------------------------------------
* controls through 2 kOhm
* ----------------------------------------------------------------------------
* Precharge returns 3 ns after SAE rises, while SAE is still high, to show
* that the latch holds while the bitline recovers.
VRWL rwls 0 pwl(0 0 {trwl} 0 {trwl+1n} {vdd} {tsae+2n} {vdd} {tsae+3n} 0)
VPRE pres 0 pwl(0 0 1n 0 2n {vdd} {tsae+3n} {vdd} {tsae+4n} 0)
VSAE saes 0 pwl(0 0 {tsae} 0 {tsae+1n} {vdd} {tsae+6n} {vdd} {tsae+7n} 0)
RRWL rwls rwl  2k
RPRE pres preb 2k
RSAE saes sae  2k

* ----------------------------------------------------------------------------
* trip and standby instance
* ----------------------------------------------------------------------------
* SAE low, precharge on, RBL forced
VDDT  vddt 0 {vdd}
VRBLT rblt 0 {vdd}
XTRIP rblt vss vss vss vss qt vddt vss dabram_sense
CQT   qt 0 10f
.nodeset v(xtrip.ql)={vdd} v(xtrip.qlb)=0

.save v(rbl) v(rwl) v(preb) v(sae) v(q) v(xsense.s) i(vsae)
.save v(rblt) v(xtrip.s) v(xtrip.sb) i(vddt)

.control
* Results are carried in shell variables (set), because every analysis
* opens a new plot and the vectors of the previous one go out of reach.
let vdd = vddc
let half = vdd / 2
let high = 0.95 * vdd

* latch trip and standby current
dc VRBLT 0 $&vdd 1m
meas dc trip_v find v(rblt) when v(xtrip.sb)=v(xtrip.s)
set trip = $&trip_v
op
let leak = -i(vddt) * 1e9
set leak = $&leak

* read 0, SAE at the slowest code: trip time and precharge
let tsae = 3n + 25n
let tstop = tsae + 10n
set tsae = $&tsae
set tstop = $&tstop
let x = tstop - 0.1n
set tend = $&x
alterparam state = 0
alterparam tsae = $tsae
reset
tran 20p $tstop
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_x when v(rbl)=$trip fall=1
meas tran t_pre when v(preb)=$&half fall=1
meas tran t_up when v(rbl)=$&high rise=1
meas tran t_edge when v(preb)=$&high fall=1
meas tran rbl_low find v(rbl) at=$&t_edge
meas tran q_end find v(q) at=$tend
set trwl = $&t_rwl
set tx = $&t_x
let x = (t_x - t_rwl) * 1e9
set ttrip = $&x
let x = (t_up - t_pre) * 1e9
set pre = $&x
set rbllow = $&rbl_low
set ok0a = 0
if q_end < half
  set ok0a = 1
end

* read 0, SAE 2 ns past trip
let tsae = $tx + 2n - 0.5n
let tstop = tsae + 10n
set tsae = $&tsae
set tstop = $&tstop
let x = tstop - 0.1n
set tend = $&x
let x = tsae + 5.5n
set thold = $&x
alterparam tsae = $tsae
reset
tran 20p $tstop
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_q when v(q)=$&half fall=1
meas tran s_held find v(xsense.s) at=$thold
meas tran q_end find v(q) at=$tend
let x = (t_q - t_sae) * 1e9
set stq0 = $&x
set ok0b = 0
if q_end < half
  if s_held < half
    set ok0b = 1
  end
end

* read 1, SAE at the slowest code
let tsae = $trwl + 25n - 0.5n
let tstop = tsae + 10n
set tsae = $&tsae
set tstop = $&tstop
let x = tstop - 0.1n
set tend = $&x
let x = tsae + 5.5n
set thold = $&x
alterparam state = 1
alterparam tsae = $tsae
reset
tran 20p $tstop
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_q when v(q)=$&half rise=1
meas tran rbl_sae find v(rbl) at=$&t_sae
meas tran s_held find v(xsense.s) at=$thold
meas tran q_end find v(q) at=$tend
meas tran q_sae integ i(vsae) from=$tsae to=$thold
let x = (t_q - t_sae) * 1e9
set stq1 = $&x
set rbl1 = $&rbl_sae
let x = -q_sae / vdd * 1e15
set saecap = $&x
set ok1 = 0
if q_end > half
  if s_held > half
    set ok1 = 1
  end
end

* largest SAE lead on the trip that still reads 0, by bisection
* The search runs from 2 ns late to SAE at RWL; lead_ns stays -99 if no
* try reads correctly.
alterparam state = 0
set pass = -2n
let x = $tx - $trwl
set fail = $&x
set best = -99
repeat 8
  let lead = ($pass + $fail) / 2
  let tsae = $tx - lead - 0.5n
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

* figures
let trip_v = $trip
let t_trip_ns = $ttrip
let sae_to_q_ns = $stq0
if $stq1 > $stq0
  let sae_to_q_ns = $stq1
end
let precharge_ns = $pre
let lead_ns = $best
let read0_ok = $ok0a * $ok0b
let read1_ok = $ok1
echo "trip_v = $&trip_v"
echo "t_trip_ns = $&t_trip_ns"
echo "sae_to_q_ns = $&sae_to_q_ns"
echo "sae_to_q0_ns = $stq0"
echo "sae_to_q1_ns = $stq1"
echo "precharge_ns = $&precharge_ns"
echo "precharge_from_v = $rbllow"
echo "lead_ns = $&lead_ns"
echo "read0_ok = $&read0_ok"
echo "read1_ok = $&read1_ok"
echo "rbl_read1_v = $rbl1"
echo "sae_cap_ff = $saecap"
echo "standby_na = $leak"
.endc
