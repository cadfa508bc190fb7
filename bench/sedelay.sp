* dabram sedelay: sense-enable delay at all eight trim codes
.include ../spice/dabram_sedelay.spice
.param vdd=0.8

* ----------------------------------------------------------------------------
* supplies and START
* ----------------------------------------------------------------------------
* Code 0 runs from its own supply so that its standby current and energy
* can be read apart from the other seven.
VDD    vdd   0 {vdd}
VDD0   vdd0  0 {vdd}
VSS    vss   0 0

* a long pulse for all codes, then a short one 10 ns after it ends
VSTART drive 0 PWL(0 0 2n 0 3n {vdd} 60n {vdd} 61n 0 71n 0 72n {vdd} 83n {vdd} 84n 0)
RSTART drive start 2k

* ----------------------------------------------------------------------------
* one line per trim code, 80 fF on each SAE
* ----------------------------------------------------------------------------
X0  start vss  vss  vss  sae0 vdd0 vss dabram_sedelay
CL0 sae0 0 80f
X1  start vdd  vss  vss  sae1 vdd  vss dabram_sedelay
CL1 sae1 0 80f
X2  start vss  vdd  vss  sae2 vdd  vss dabram_sedelay
CL2 sae2 0 80f
X3  start vdd  vdd  vss  sae3 vdd  vss dabram_sedelay
CL3 sae3 0 80f
X4  start vss  vss  vdd  sae4 vdd  vss dabram_sedelay
CL4 sae4 0 80f
X5  start vdd  vss  vdd  sae5 vdd  vss dabram_sedelay
CL5 sae5 0 80f
X6  start vss  vdd  vdd  sae6 vdd  vss dabram_sedelay
CL6 sae6 0 80f
X7  start vdd  vdd  vdd  sae7 vdd  vss dabram_sedelay
CL7 sae7 0 80f

* The operating point does not converge at fs, 70 C, so the run starts from
* zero and settles before START rises at 2 ns. Targets skip the first 1.5 ns.
.option method=gear
.save v(start) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) i(VDD0)

.control
tran 100p 100n uic
let vh = 0.5*vecmax(v(start))
let vs = vecmax(v(start))

* START 50 % to SAE 50 %, first and second pulse
meas tran d0 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae0) val=$&vh rise=1 td=1.5n
meas tran d1 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae1) val=$&vh rise=1 td=1.5n
meas tran d2 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae2) val=$&vh rise=1 td=1.5n
meas tran d3 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae3) val=$&vh rise=1 td=1.5n
meas tran d4 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae4) val=$&vh rise=1 td=1.5n
meas tran d5 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae5) val=$&vh rise=1 td=1.5n
meas tran d6 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae6) val=$&vh rise=1 td=1.5n
meas tran d7 trig v(start) val=$&vh rise=1 td=1.5n targ v(sae7) val=$&vh rise=1 td=1.5n
meas tran r0 trig v(start) val=$&vh rise=2 td=1.5n targ v(sae0) val=$&vh rise=2 td=1.5n
meas tran r1 trig v(start) val=$&vh rise=2 td=1.5n targ v(sae1) val=$&vh rise=2 td=1.5n

* START 50 % falling to SAE 50 % falling
meas tran f0 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae0) val=$&vh fall=1 td=1.5n
meas tran f1 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae1) val=$&vh fall=1 td=1.5n
meas tran f2 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae2) val=$&vh fall=1 td=1.5n
meas tran f3 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae3) val=$&vh fall=1 td=1.5n
meas tran f4 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae4) val=$&vh fall=1 td=1.5n
meas tran f5 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae5) val=$&vh fall=1 td=1.5n
meas tran f6 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae6) val=$&vh fall=1 td=1.5n
meas tran f7 trig v(start) val=$&vh fall=1 td=1.5n targ v(sae7) val=$&vh fall=1 td=1.5n

* SAE rise, 10 % to 90 %, at the longest code
let v10 = 0.1*vs
let v90 = 0.9*vs
meas tran tr7 trig v(sae7) val=$&v10 rise=1 td=1.5n targ v(sae7) val=$&v90 rise=1 td=1.5n

* code 0 supply: standby after the last pulse, energy of the first pulse
meas tran ileak avg i(VDD0) from=92n to=100n
meas tran qpulse integ i(VDD0) from=1.8n to=70n

let delay_c0_ns = d0*1e9
let delay_c1_ns = d1*1e9
let delay_c2_ns = d2*1e9
let delay_c3_ns = d3*1e9
let delay_c4_ns = d4*1e9
let delay_c5_ns = d5*1e9
let delay_c6_ns = d6*1e9
let delay_c7_ns = d7*1e9
let base_ns = delay_c0_ns
compose steps values d1-d0 d2-d1 d3-d2 d4-d3 d5-d4 d6-d5 d7-d6
let step_min_ns = vecmin(steps)*1e9
let step_max_ns = vecmax(steps)*1e9
let step_mean_ns = (d7-d0)/7*1e9
compose falls values f0 f1 f2 f3 f4 f5 f6 f7
let fall_ns = vecmax(falls)*1e9
let rise_ns = tr7*1e9
let repeat_shift_ns = max(abs(r0-d0), abs(r1-d1))*1e9
let standby_na = -ileak*1e9
let energy_pj = -qpulse*vs*1e12
print delay_c0_ns delay_c1_ns delay_c2_ns delay_c3_ns delay_c4_ns delay_c5_ns delay_c6_ns delay_c7_ns
print base_ns step_min_ns step_max_ns step_mean_ns fall_ns rise_ns repeat_shift_ns standby_na energy_pj
.endc
