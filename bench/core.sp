* dabram core: write one row of the drawn core and read it back
.include ../spice/dabram_core.spice
.include ../spice/dabram_bitcell.spice
.include ../spice/dabram_sense.spice
.include ../spice/dabram_wdrv.spice
.param vdd=0.8
.csparam vddc={vdd}
.option method=gear

* ----------------------------------------------------------------------------
* supplies and idle rows
* ----------------------------------------------------------------------------
VDD vdd 0 {vdd}
VSS vss 0 0
VIDLE idle 0 0
VHEAD head 0 {vdd}

* ----------------------------------------------------------------------------
* row 0: write 0101... then read, controls through 2 kOhm with 1 ns edges
* ----------------------------------------------------------------------------
* The row supply drops while WWL0 is high, standing in for the floating
* header of the row decoder, and returns before WWL0 falls.
VWWL  wwls  0 pwl(0 0 3n 0 4n {vdd} 10n {vdd} 11n 0)
VVVDD vvdds 0 pwl(0 {vdd} 3n {vdd} 4n 0.2 7n 0.2 8n {vdd})
VPREB prebs 0 pwl(0 0 12n 0 13n {vdd} 30n {vdd} 31n 0)
VRWL  rwls  0 pwl(0 0 13n 0 14n {vdd} 27n {vdd} 28n 0)
VSAE  saes  0 pwl(0 0 22n 0 23n {vdd} 29n {vdd} 30n 0)
RWWL  wwls  wwl0  2k
RVVDD vvdds vvdd0 2k
RPREB prebs preb  2k
RRWL  rwls  rwl0  2k
RSAE  saes  sae   2k
VONE  one 0 pwl(0 0 1n 0 2n {vdd})

* data 0101 from DQ0, odd columns high
RD0  idle dq0 2k
RD1  one  dq1 2k
RD2  idle dq2 2k
RD3  one  dq3 2k
RD4  idle dq4 2k
RD5  one  dq5 2k
RD6  idle dq6 2k
RD7  one  dq7 2k
RD8  idle dq8 2k
RD9  one  dq9 2k
RD10 idle dq10 2k
RD11 one  dq11 2k
RD12 idle dq12 2k
RD13 one  dq13 2k
RD14 idle dq14 2k
RD15 one  dq15 2k

* each Q into 10 fF, the load of the architecture's benches
CQ0  q0 0 10f
CQ1  q1 0 10f
CQ2  q2 0 10f
CQ3  q3 0 10f
CQ4  q4 0 10f
CQ5  q5 0 10f
CQ6  q6 0 10f
CQ7  q7 0 10f
CQ8  q8 0 10f
CQ9  q9 0 10f
CQ10 q10 0 10f
CQ11 q11 0 10f
CQ12 q12 0 10f
CQ13 q13 0 10f
CQ14 q14 0 10f
CQ15 q15 0 10f

XCORE
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ wwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ vvdd0 head head head head head head head head head head head head head head head
+ preb sae vdd vss
+ dabram_core

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sae) v(rwl0)

.control
let half = vddc / 2
tran 20p 32n
meas tran q0_end find v(q0) at=31n
meas tran q1_end find v(q1) at=31n
meas tran q2_end find v(q2) at=31n
meas tran q3_end find v(q3) at=31n
meas tran q4_end find v(q4) at=31n
meas tran q5_end find v(q5) at=31n
meas tran q6_end find v(q6) at=31n
meas tran q7_end find v(q7) at=31n
meas tran q8_end find v(q8) at=31n
meas tran q9_end find v(q9) at=31n
meas tran q10_end find v(q10) at=31n
meas tran q11_end find v(q11) at=31n
meas tran q12_end find v(q12) at=31n
meas tran q13_end find v(q13) at=31n
meas tran q14_end find v(q14) at=31n
meas tran q15_end find v(q15) at=31n
let bits_ok = 0
if q0_end < half
  let bits_ok = bits_ok + 1
end
if q1_end > half
  let bits_ok = bits_ok + 1
end
if q2_end < half
  let bits_ok = bits_ok + 1
end
if q3_end > half
  let bits_ok = bits_ok + 1
end
if q4_end < half
  let bits_ok = bits_ok + 1
end
if q5_end > half
  let bits_ok = bits_ok + 1
end
if q6_end < half
  let bits_ok = bits_ok + 1
end
if q7_end > half
  let bits_ok = bits_ok + 1
end
if q8_end < half
  let bits_ok = bits_ok + 1
end
if q9_end > half
  let bits_ok = bits_ok + 1
end
if q10_end < half
  let bits_ok = bits_ok + 1
end
if q11_end > half
  let bits_ok = bits_ok + 1
end
if q12_end < half
  let bits_ok = bits_ok + 1
end
if q13_end > half
  let bits_ok = bits_ok + 1
end
if q14_end < half
  let bits_ok = bits_ok + 1
end
if q15_end > half
  let bits_ok = bits_ok + 1
end
print bits_ok
.endc
