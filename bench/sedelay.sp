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
.save v(start) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(vdd) i(VDD0)
.save v(x0.xs1) v(x0.xs2) v(x0.xs3) v(x0.xs4) v(x0.xs5) v(x0.xs6) v(x0.xs7) v(x0.t0) v(x0.t1) v(x0.t2) v(x0.t3) v(x0.t4) v(x0.t5) v(x0.t6) v(x0.t7) v(x0.msel) v(x0.saeb) v(x0.saem) v(x0.s) v(x0.sb) v(x0.xb1) v(x0.yb1) v(x0.xb2) v(x0.mb1a) v(x0.mb1b) v(x0.mb2a) v(x0.mb2b)
.save v(x1.xs1) v(x1.xs2) v(x1.xs3) v(x1.xs4) v(x1.xs5) v(x1.xs6) v(x1.xs7) v(x1.t0) v(x1.t1) v(x1.t2) v(x1.t3) v(x1.t4) v(x1.t5) v(x1.t6) v(x1.t7) v(x1.msel) v(x1.saeb) v(x1.saem) v(x1.s) v(x1.sb) v(x1.xb1) v(x1.yb1) v(x1.xb2) v(x1.mb1a) v(x1.mb1b) v(x1.mb2a) v(x1.mb2b)
.save v(x2.xs1) v(x2.xs2) v(x2.xs3) v(x2.xs4) v(x2.xs5) v(x2.xs6) v(x2.xs7) v(x2.t0) v(x2.t1) v(x2.t2) v(x2.t3) v(x2.t4) v(x2.t5) v(x2.t6) v(x2.t7) v(x2.msel) v(x2.saeb) v(x2.saem) v(x2.s) v(x2.sb) v(x2.xb1) v(x2.yb1) v(x2.xb2) v(x2.mb1a) v(x2.mb1b) v(x2.mb2a) v(x2.mb2b)
.save v(x3.xs1) v(x3.xs2) v(x3.xs3) v(x3.xs4) v(x3.xs5) v(x3.xs6) v(x3.xs7) v(x3.t0) v(x3.t1) v(x3.t2) v(x3.t3) v(x3.t4) v(x3.t5) v(x3.t6) v(x3.t7) v(x3.msel) v(x3.saeb) v(x3.saem) v(x3.s) v(x3.sb) v(x3.xb1) v(x3.yb1) v(x3.xb2) v(x3.mb1a) v(x3.mb1b) v(x3.mb2a) v(x3.mb2b)
.save v(x4.xs1) v(x4.xs2) v(x4.xs3) v(x4.xs4) v(x4.xs5) v(x4.xs6) v(x4.xs7) v(x4.t0) v(x4.t1) v(x4.t2) v(x4.t3) v(x4.t4) v(x4.t5) v(x4.t6) v(x4.t7) v(x4.msel) v(x4.saeb) v(x4.saem) v(x4.s) v(x4.sb) v(x4.xb1) v(x4.yb1) v(x4.xb2) v(x4.mb1a) v(x4.mb1b) v(x4.mb2a) v(x4.mb2b)
.save v(x5.xs1) v(x5.xs2) v(x5.xs3) v(x5.xs4) v(x5.xs5) v(x5.xs6) v(x5.xs7) v(x5.t0) v(x5.t1) v(x5.t2) v(x5.t3) v(x5.t4) v(x5.t5) v(x5.t6) v(x5.t7) v(x5.msel) v(x5.saeb) v(x5.saem) v(x5.s) v(x5.sb) v(x5.xb1) v(x5.yb1) v(x5.xb2) v(x5.mb1a) v(x5.mb1b) v(x5.mb2a) v(x5.mb2b)
.save v(x6.xs1) v(x6.xs2) v(x6.xs3) v(x6.xs4) v(x6.xs5) v(x6.xs6) v(x6.xs7) v(x6.t0) v(x6.t1) v(x6.t2) v(x6.t3) v(x6.t4) v(x6.t5) v(x6.t6) v(x6.t7) v(x6.msel) v(x6.saeb) v(x6.saem) v(x6.s) v(x6.sb) v(x6.xb1) v(x6.yb1) v(x6.xb2) v(x6.mb1a) v(x6.mb1b) v(x6.mb2a) v(x6.mb2b)
.save v(x7.xs1) v(x7.xs2) v(x7.xs3) v(x7.xs4) v(x7.xs5) v(x7.xs6) v(x7.xs7) v(x7.t0) v(x7.t1) v(x7.t2) v(x7.t3) v(x7.t4) v(x7.t5) v(x7.t6) v(x7.t7) v(x7.msel) v(x7.saeb) v(x7.saem) v(x7.s) v(x7.sb) v(x7.xb1) v(x7.yb1) v(x7.xb2) v(x7.mb1a) v(x7.mb1b) v(x7.mb2a) v(x7.mb2b)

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

* highest and lowest level of every inner node, each instance
meas tran supply avg v(vdd) from=1.5n to=100n
meas tran high_x0_xs1 max v(x0.xs1) from=1.5n to=100n
meas tran low_x0_xs1 min v(x0.xs1) from=1.5n to=100n
meas tran high_x0_xs2 max v(x0.xs2) from=1.5n to=100n
meas tran low_x0_xs2 min v(x0.xs2) from=1.5n to=100n
meas tran high_x0_xs3 max v(x0.xs3) from=1.5n to=100n
meas tran low_x0_xs3 min v(x0.xs3) from=1.5n to=100n
meas tran high_x0_xs4 max v(x0.xs4) from=1.5n to=100n
meas tran low_x0_xs4 min v(x0.xs4) from=1.5n to=100n
meas tran high_x0_xs5 max v(x0.xs5) from=1.5n to=100n
meas tran low_x0_xs5 min v(x0.xs5) from=1.5n to=100n
meas tran high_x0_xs6 max v(x0.xs6) from=1.5n to=100n
meas tran low_x0_xs6 min v(x0.xs6) from=1.5n to=100n
meas tran high_x0_xs7 max v(x0.xs7) from=1.5n to=100n
meas tran low_x0_xs7 min v(x0.xs7) from=1.5n to=100n
meas tran high_x0_t0 max v(x0.t0) from=1.5n to=100n
meas tran low_x0_t0 min v(x0.t0) from=1.5n to=100n
meas tran high_x0_t1 max v(x0.t1) from=1.5n to=100n
meas tran low_x0_t1 min v(x0.t1) from=1.5n to=100n
meas tran high_x0_t2 max v(x0.t2) from=1.5n to=100n
meas tran low_x0_t2 min v(x0.t2) from=1.5n to=100n
meas tran high_x0_t3 max v(x0.t3) from=1.5n to=100n
meas tran low_x0_t3 min v(x0.t3) from=1.5n to=100n
meas tran high_x0_t4 max v(x0.t4) from=1.5n to=100n
meas tran low_x0_t4 min v(x0.t4) from=1.5n to=100n
meas tran high_x0_t5 max v(x0.t5) from=1.5n to=100n
meas tran low_x0_t5 min v(x0.t5) from=1.5n to=100n
meas tran high_x0_t6 max v(x0.t6) from=1.5n to=100n
meas tran low_x0_t6 min v(x0.t6) from=1.5n to=100n
meas tran high_x0_t7 max v(x0.t7) from=1.5n to=100n
meas tran low_x0_t7 min v(x0.t7) from=1.5n to=100n
meas tran high_x0_msel max v(x0.msel) from=1.5n to=100n
meas tran low_x0_msel min v(x0.msel) from=1.5n to=100n
meas tran high_x0_saeb max v(x0.saeb) from=1.5n to=100n
meas tran low_x0_saeb min v(x0.saeb) from=1.5n to=100n
meas tran high_x0_saem max v(x0.saem) from=1.5n to=100n
meas tran low_x0_saem min v(x0.saem) from=1.5n to=100n
meas tran high_x0_s max v(x0.s) from=1.5n to=100n
meas tran low_x0_s min v(x0.s) from=1.5n to=100n
meas tran high_x0_sb max v(x0.sb) from=1.5n to=100n
meas tran low_x0_sb min v(x0.sb) from=1.5n to=100n
meas tran high_x0_xb1 max v(x0.xb1) from=1.5n to=100n
meas tran low_x0_xb1 min v(x0.xb1) from=1.5n to=100n
meas tran high_x0_yb1 max v(x0.yb1) from=1.5n to=100n
meas tran low_x0_yb1 min v(x0.yb1) from=1.5n to=100n
meas tran high_x0_xb2 max v(x0.xb2) from=1.5n to=100n
meas tran low_x0_xb2 min v(x0.xb2) from=1.5n to=100n
meas tran high_x0_mb1a max v(x0.mb1a) from=1.5n to=100n
meas tran low_x0_mb1a min v(x0.mb1a) from=1.5n to=100n
meas tran high_x0_mb1b max v(x0.mb1b) from=1.5n to=100n
meas tran low_x0_mb1b min v(x0.mb1b) from=1.5n to=100n
meas tran high_x0_mb2a max v(x0.mb2a) from=1.5n to=100n
meas tran low_x0_mb2a min v(x0.mb2a) from=1.5n to=100n
meas tran high_x0_mb2b max v(x0.mb2b) from=1.5n to=100n
meas tran low_x0_mb2b min v(x0.mb2b) from=1.5n to=100n
meas tran high_x1_xs1 max v(x1.xs1) from=1.5n to=100n
meas tran low_x1_xs1 min v(x1.xs1) from=1.5n to=100n
meas tran high_x1_xs2 max v(x1.xs2) from=1.5n to=100n
meas tran low_x1_xs2 min v(x1.xs2) from=1.5n to=100n
meas tran high_x1_xs3 max v(x1.xs3) from=1.5n to=100n
meas tran low_x1_xs3 min v(x1.xs3) from=1.5n to=100n
meas tran high_x1_xs4 max v(x1.xs4) from=1.5n to=100n
meas tran low_x1_xs4 min v(x1.xs4) from=1.5n to=100n
meas tran high_x1_xs5 max v(x1.xs5) from=1.5n to=100n
meas tran low_x1_xs5 min v(x1.xs5) from=1.5n to=100n
meas tran high_x1_xs6 max v(x1.xs6) from=1.5n to=100n
meas tran low_x1_xs6 min v(x1.xs6) from=1.5n to=100n
meas tran high_x1_xs7 max v(x1.xs7) from=1.5n to=100n
meas tran low_x1_xs7 min v(x1.xs7) from=1.5n to=100n
meas tran high_x1_t0 max v(x1.t0) from=1.5n to=100n
meas tran low_x1_t0 min v(x1.t0) from=1.5n to=100n
meas tran high_x1_t1 max v(x1.t1) from=1.5n to=100n
meas tran low_x1_t1 min v(x1.t1) from=1.5n to=100n
meas tran high_x1_t2 max v(x1.t2) from=1.5n to=100n
meas tran low_x1_t2 min v(x1.t2) from=1.5n to=100n
meas tran high_x1_t3 max v(x1.t3) from=1.5n to=100n
meas tran low_x1_t3 min v(x1.t3) from=1.5n to=100n
meas tran high_x1_t4 max v(x1.t4) from=1.5n to=100n
meas tran low_x1_t4 min v(x1.t4) from=1.5n to=100n
meas tran high_x1_t5 max v(x1.t5) from=1.5n to=100n
meas tran low_x1_t5 min v(x1.t5) from=1.5n to=100n
meas tran high_x1_t6 max v(x1.t6) from=1.5n to=100n
meas tran low_x1_t6 min v(x1.t6) from=1.5n to=100n
meas tran high_x1_t7 max v(x1.t7) from=1.5n to=100n
meas tran low_x1_t7 min v(x1.t7) from=1.5n to=100n
meas tran high_x1_msel max v(x1.msel) from=1.5n to=100n
meas tran low_x1_msel min v(x1.msel) from=1.5n to=100n
meas tran high_x1_saeb max v(x1.saeb) from=1.5n to=100n
meas tran low_x1_saeb min v(x1.saeb) from=1.5n to=100n
meas tran high_x1_saem max v(x1.saem) from=1.5n to=100n
meas tran low_x1_saem min v(x1.saem) from=1.5n to=100n
meas tran high_x1_s max v(x1.s) from=1.5n to=100n
meas tran low_x1_s min v(x1.s) from=1.5n to=100n
meas tran high_x1_sb max v(x1.sb) from=1.5n to=100n
meas tran low_x1_sb min v(x1.sb) from=1.5n to=100n
meas tran high_x1_xb1 max v(x1.xb1) from=1.5n to=100n
meas tran low_x1_xb1 min v(x1.xb1) from=1.5n to=100n
meas tran high_x1_yb1 max v(x1.yb1) from=1.5n to=100n
meas tran low_x1_yb1 min v(x1.yb1) from=1.5n to=100n
meas tran high_x1_xb2 max v(x1.xb2) from=1.5n to=100n
meas tran low_x1_xb2 min v(x1.xb2) from=1.5n to=100n
meas tran high_x1_mb1a max v(x1.mb1a) from=1.5n to=100n
meas tran low_x1_mb1a min v(x1.mb1a) from=1.5n to=100n
meas tran high_x1_mb1b max v(x1.mb1b) from=1.5n to=100n
meas tran low_x1_mb1b min v(x1.mb1b) from=1.5n to=100n
meas tran high_x1_mb2a max v(x1.mb2a) from=1.5n to=100n
meas tran low_x1_mb2a min v(x1.mb2a) from=1.5n to=100n
meas tran high_x1_mb2b max v(x1.mb2b) from=1.5n to=100n
meas tran low_x1_mb2b min v(x1.mb2b) from=1.5n to=100n
meas tran high_x2_xs1 max v(x2.xs1) from=1.5n to=100n
meas tran low_x2_xs1 min v(x2.xs1) from=1.5n to=100n
meas tran high_x2_xs2 max v(x2.xs2) from=1.5n to=100n
meas tran low_x2_xs2 min v(x2.xs2) from=1.5n to=100n
meas tran high_x2_xs3 max v(x2.xs3) from=1.5n to=100n
meas tran low_x2_xs3 min v(x2.xs3) from=1.5n to=100n
meas tran high_x2_xs4 max v(x2.xs4) from=1.5n to=100n
meas tran low_x2_xs4 min v(x2.xs4) from=1.5n to=100n
meas tran high_x2_xs5 max v(x2.xs5) from=1.5n to=100n
meas tran low_x2_xs5 min v(x2.xs5) from=1.5n to=100n
meas tran high_x2_xs6 max v(x2.xs6) from=1.5n to=100n
meas tran low_x2_xs6 min v(x2.xs6) from=1.5n to=100n
meas tran high_x2_xs7 max v(x2.xs7) from=1.5n to=100n
meas tran low_x2_xs7 min v(x2.xs7) from=1.5n to=100n
meas tran high_x2_t0 max v(x2.t0) from=1.5n to=100n
meas tran low_x2_t0 min v(x2.t0) from=1.5n to=100n
meas tran high_x2_t1 max v(x2.t1) from=1.5n to=100n
meas tran low_x2_t1 min v(x2.t1) from=1.5n to=100n
meas tran high_x2_t2 max v(x2.t2) from=1.5n to=100n
meas tran low_x2_t2 min v(x2.t2) from=1.5n to=100n
meas tran high_x2_t3 max v(x2.t3) from=1.5n to=100n
meas tran low_x2_t3 min v(x2.t3) from=1.5n to=100n
meas tran high_x2_t4 max v(x2.t4) from=1.5n to=100n
meas tran low_x2_t4 min v(x2.t4) from=1.5n to=100n
meas tran high_x2_t5 max v(x2.t5) from=1.5n to=100n
meas tran low_x2_t5 min v(x2.t5) from=1.5n to=100n
meas tran high_x2_t6 max v(x2.t6) from=1.5n to=100n
meas tran low_x2_t6 min v(x2.t6) from=1.5n to=100n
meas tran high_x2_t7 max v(x2.t7) from=1.5n to=100n
meas tran low_x2_t7 min v(x2.t7) from=1.5n to=100n
meas tran high_x2_msel max v(x2.msel) from=1.5n to=100n
meas tran low_x2_msel min v(x2.msel) from=1.5n to=100n
meas tran high_x2_saeb max v(x2.saeb) from=1.5n to=100n
meas tran low_x2_saeb min v(x2.saeb) from=1.5n to=100n
meas tran high_x2_saem max v(x2.saem) from=1.5n to=100n
meas tran low_x2_saem min v(x2.saem) from=1.5n to=100n
meas tran high_x2_s max v(x2.s) from=1.5n to=100n
meas tran low_x2_s min v(x2.s) from=1.5n to=100n
meas tran high_x2_sb max v(x2.sb) from=1.5n to=100n
meas tran low_x2_sb min v(x2.sb) from=1.5n to=100n
meas tran high_x2_xb1 max v(x2.xb1) from=1.5n to=100n
meas tran low_x2_xb1 min v(x2.xb1) from=1.5n to=100n
meas tran high_x2_yb1 max v(x2.yb1) from=1.5n to=100n
meas tran low_x2_yb1 min v(x2.yb1) from=1.5n to=100n
meas tran high_x2_xb2 max v(x2.xb2) from=1.5n to=100n
meas tran low_x2_xb2 min v(x2.xb2) from=1.5n to=100n
meas tran high_x2_mb1a max v(x2.mb1a) from=1.5n to=100n
meas tran low_x2_mb1a min v(x2.mb1a) from=1.5n to=100n
meas tran high_x2_mb1b max v(x2.mb1b) from=1.5n to=100n
meas tran low_x2_mb1b min v(x2.mb1b) from=1.5n to=100n
meas tran high_x2_mb2a max v(x2.mb2a) from=1.5n to=100n
meas tran low_x2_mb2a min v(x2.mb2a) from=1.5n to=100n
meas tran high_x2_mb2b max v(x2.mb2b) from=1.5n to=100n
meas tran low_x2_mb2b min v(x2.mb2b) from=1.5n to=100n
meas tran high_x3_xs1 max v(x3.xs1) from=1.5n to=100n
meas tran low_x3_xs1 min v(x3.xs1) from=1.5n to=100n
meas tran high_x3_xs2 max v(x3.xs2) from=1.5n to=100n
meas tran low_x3_xs2 min v(x3.xs2) from=1.5n to=100n
meas tran high_x3_xs3 max v(x3.xs3) from=1.5n to=100n
meas tran low_x3_xs3 min v(x3.xs3) from=1.5n to=100n
meas tran high_x3_xs4 max v(x3.xs4) from=1.5n to=100n
meas tran low_x3_xs4 min v(x3.xs4) from=1.5n to=100n
meas tran high_x3_xs5 max v(x3.xs5) from=1.5n to=100n
meas tran low_x3_xs5 min v(x3.xs5) from=1.5n to=100n
meas tran high_x3_xs6 max v(x3.xs6) from=1.5n to=100n
meas tran low_x3_xs6 min v(x3.xs6) from=1.5n to=100n
meas tran high_x3_xs7 max v(x3.xs7) from=1.5n to=100n
meas tran low_x3_xs7 min v(x3.xs7) from=1.5n to=100n
meas tran high_x3_t0 max v(x3.t0) from=1.5n to=100n
meas tran low_x3_t0 min v(x3.t0) from=1.5n to=100n
meas tran high_x3_t1 max v(x3.t1) from=1.5n to=100n
meas tran low_x3_t1 min v(x3.t1) from=1.5n to=100n
meas tran high_x3_t2 max v(x3.t2) from=1.5n to=100n
meas tran low_x3_t2 min v(x3.t2) from=1.5n to=100n
meas tran high_x3_t3 max v(x3.t3) from=1.5n to=100n
meas tran low_x3_t3 min v(x3.t3) from=1.5n to=100n
meas tran high_x3_t4 max v(x3.t4) from=1.5n to=100n
meas tran low_x3_t4 min v(x3.t4) from=1.5n to=100n
meas tran high_x3_t5 max v(x3.t5) from=1.5n to=100n
meas tran low_x3_t5 min v(x3.t5) from=1.5n to=100n
meas tran high_x3_t6 max v(x3.t6) from=1.5n to=100n
meas tran low_x3_t6 min v(x3.t6) from=1.5n to=100n
meas tran high_x3_t7 max v(x3.t7) from=1.5n to=100n
meas tran low_x3_t7 min v(x3.t7) from=1.5n to=100n
meas tran high_x3_msel max v(x3.msel) from=1.5n to=100n
meas tran low_x3_msel min v(x3.msel) from=1.5n to=100n
meas tran high_x3_saeb max v(x3.saeb) from=1.5n to=100n
meas tran low_x3_saeb min v(x3.saeb) from=1.5n to=100n
meas tran high_x3_saem max v(x3.saem) from=1.5n to=100n
meas tran low_x3_saem min v(x3.saem) from=1.5n to=100n
meas tran high_x3_s max v(x3.s) from=1.5n to=100n
meas tran low_x3_s min v(x3.s) from=1.5n to=100n
meas tran high_x3_sb max v(x3.sb) from=1.5n to=100n
meas tran low_x3_sb min v(x3.sb) from=1.5n to=100n
meas tran high_x3_xb1 max v(x3.xb1) from=1.5n to=100n
meas tran low_x3_xb1 min v(x3.xb1) from=1.5n to=100n
meas tran high_x3_yb1 max v(x3.yb1) from=1.5n to=100n
meas tran low_x3_yb1 min v(x3.yb1) from=1.5n to=100n
meas tran high_x3_xb2 max v(x3.xb2) from=1.5n to=100n
meas tran low_x3_xb2 min v(x3.xb2) from=1.5n to=100n
meas tran high_x3_mb1a max v(x3.mb1a) from=1.5n to=100n
meas tran low_x3_mb1a min v(x3.mb1a) from=1.5n to=100n
meas tran high_x3_mb1b max v(x3.mb1b) from=1.5n to=100n
meas tran low_x3_mb1b min v(x3.mb1b) from=1.5n to=100n
meas tran high_x3_mb2a max v(x3.mb2a) from=1.5n to=100n
meas tran low_x3_mb2a min v(x3.mb2a) from=1.5n to=100n
meas tran high_x3_mb2b max v(x3.mb2b) from=1.5n to=100n
meas tran low_x3_mb2b min v(x3.mb2b) from=1.5n to=100n
meas tran high_x4_xs1 max v(x4.xs1) from=1.5n to=100n
meas tran low_x4_xs1 min v(x4.xs1) from=1.5n to=100n
meas tran high_x4_xs2 max v(x4.xs2) from=1.5n to=100n
meas tran low_x4_xs2 min v(x4.xs2) from=1.5n to=100n
meas tran high_x4_xs3 max v(x4.xs3) from=1.5n to=100n
meas tran low_x4_xs3 min v(x4.xs3) from=1.5n to=100n
meas tran high_x4_xs4 max v(x4.xs4) from=1.5n to=100n
meas tran low_x4_xs4 min v(x4.xs4) from=1.5n to=100n
meas tran high_x4_xs5 max v(x4.xs5) from=1.5n to=100n
meas tran low_x4_xs5 min v(x4.xs5) from=1.5n to=100n
meas tran high_x4_xs6 max v(x4.xs6) from=1.5n to=100n
meas tran low_x4_xs6 min v(x4.xs6) from=1.5n to=100n
meas tran high_x4_xs7 max v(x4.xs7) from=1.5n to=100n
meas tran low_x4_xs7 min v(x4.xs7) from=1.5n to=100n
meas tran high_x4_t0 max v(x4.t0) from=1.5n to=100n
meas tran low_x4_t0 min v(x4.t0) from=1.5n to=100n
meas tran high_x4_t1 max v(x4.t1) from=1.5n to=100n
meas tran low_x4_t1 min v(x4.t1) from=1.5n to=100n
meas tran high_x4_t2 max v(x4.t2) from=1.5n to=100n
meas tran low_x4_t2 min v(x4.t2) from=1.5n to=100n
meas tran high_x4_t3 max v(x4.t3) from=1.5n to=100n
meas tran low_x4_t3 min v(x4.t3) from=1.5n to=100n
meas tran high_x4_t4 max v(x4.t4) from=1.5n to=100n
meas tran low_x4_t4 min v(x4.t4) from=1.5n to=100n
meas tran high_x4_t5 max v(x4.t5) from=1.5n to=100n
meas tran low_x4_t5 min v(x4.t5) from=1.5n to=100n
meas tran high_x4_t6 max v(x4.t6) from=1.5n to=100n
meas tran low_x4_t6 min v(x4.t6) from=1.5n to=100n
meas tran high_x4_t7 max v(x4.t7) from=1.5n to=100n
meas tran low_x4_t7 min v(x4.t7) from=1.5n to=100n
meas tran high_x4_msel max v(x4.msel) from=1.5n to=100n
meas tran low_x4_msel min v(x4.msel) from=1.5n to=100n
meas tran high_x4_saeb max v(x4.saeb) from=1.5n to=100n
meas tran low_x4_saeb min v(x4.saeb) from=1.5n to=100n
meas tran high_x4_saem max v(x4.saem) from=1.5n to=100n
meas tran low_x4_saem min v(x4.saem) from=1.5n to=100n
meas tran high_x4_s max v(x4.s) from=1.5n to=100n
meas tran low_x4_s min v(x4.s) from=1.5n to=100n
meas tran high_x4_sb max v(x4.sb) from=1.5n to=100n
meas tran low_x4_sb min v(x4.sb) from=1.5n to=100n
meas tran high_x4_xb1 max v(x4.xb1) from=1.5n to=100n
meas tran low_x4_xb1 min v(x4.xb1) from=1.5n to=100n
meas tran high_x4_yb1 max v(x4.yb1) from=1.5n to=100n
meas tran low_x4_yb1 min v(x4.yb1) from=1.5n to=100n
meas tran high_x4_xb2 max v(x4.xb2) from=1.5n to=100n
meas tran low_x4_xb2 min v(x4.xb2) from=1.5n to=100n
meas tran high_x4_mb1a max v(x4.mb1a) from=1.5n to=100n
meas tran low_x4_mb1a min v(x4.mb1a) from=1.5n to=100n
meas tran high_x4_mb1b max v(x4.mb1b) from=1.5n to=100n
meas tran low_x4_mb1b min v(x4.mb1b) from=1.5n to=100n
meas tran high_x4_mb2a max v(x4.mb2a) from=1.5n to=100n
meas tran low_x4_mb2a min v(x4.mb2a) from=1.5n to=100n
meas tran high_x4_mb2b max v(x4.mb2b) from=1.5n to=100n
meas tran low_x4_mb2b min v(x4.mb2b) from=1.5n to=100n
meas tran high_x5_xs1 max v(x5.xs1) from=1.5n to=100n
meas tran low_x5_xs1 min v(x5.xs1) from=1.5n to=100n
meas tran high_x5_xs2 max v(x5.xs2) from=1.5n to=100n
meas tran low_x5_xs2 min v(x5.xs2) from=1.5n to=100n
meas tran high_x5_xs3 max v(x5.xs3) from=1.5n to=100n
meas tran low_x5_xs3 min v(x5.xs3) from=1.5n to=100n
meas tran high_x5_xs4 max v(x5.xs4) from=1.5n to=100n
meas tran low_x5_xs4 min v(x5.xs4) from=1.5n to=100n
meas tran high_x5_xs5 max v(x5.xs5) from=1.5n to=100n
meas tran low_x5_xs5 min v(x5.xs5) from=1.5n to=100n
meas tran high_x5_xs6 max v(x5.xs6) from=1.5n to=100n
meas tran low_x5_xs6 min v(x5.xs6) from=1.5n to=100n
meas tran high_x5_xs7 max v(x5.xs7) from=1.5n to=100n
meas tran low_x5_xs7 min v(x5.xs7) from=1.5n to=100n
meas tran high_x5_t0 max v(x5.t0) from=1.5n to=100n
meas tran low_x5_t0 min v(x5.t0) from=1.5n to=100n
meas tran high_x5_t1 max v(x5.t1) from=1.5n to=100n
meas tran low_x5_t1 min v(x5.t1) from=1.5n to=100n
meas tran high_x5_t2 max v(x5.t2) from=1.5n to=100n
meas tran low_x5_t2 min v(x5.t2) from=1.5n to=100n
meas tran high_x5_t3 max v(x5.t3) from=1.5n to=100n
meas tran low_x5_t3 min v(x5.t3) from=1.5n to=100n
meas tran high_x5_t4 max v(x5.t4) from=1.5n to=100n
meas tran low_x5_t4 min v(x5.t4) from=1.5n to=100n
meas tran high_x5_t5 max v(x5.t5) from=1.5n to=100n
meas tran low_x5_t5 min v(x5.t5) from=1.5n to=100n
meas tran high_x5_t6 max v(x5.t6) from=1.5n to=100n
meas tran low_x5_t6 min v(x5.t6) from=1.5n to=100n
meas tran high_x5_t7 max v(x5.t7) from=1.5n to=100n
meas tran low_x5_t7 min v(x5.t7) from=1.5n to=100n
meas tran high_x5_msel max v(x5.msel) from=1.5n to=100n
meas tran low_x5_msel min v(x5.msel) from=1.5n to=100n
meas tran high_x5_saeb max v(x5.saeb) from=1.5n to=100n
meas tran low_x5_saeb min v(x5.saeb) from=1.5n to=100n
meas tran high_x5_saem max v(x5.saem) from=1.5n to=100n
meas tran low_x5_saem min v(x5.saem) from=1.5n to=100n
meas tran high_x5_s max v(x5.s) from=1.5n to=100n
meas tran low_x5_s min v(x5.s) from=1.5n to=100n
meas tran high_x5_sb max v(x5.sb) from=1.5n to=100n
meas tran low_x5_sb min v(x5.sb) from=1.5n to=100n
meas tran high_x5_xb1 max v(x5.xb1) from=1.5n to=100n
meas tran low_x5_xb1 min v(x5.xb1) from=1.5n to=100n
meas tran high_x5_yb1 max v(x5.yb1) from=1.5n to=100n
meas tran low_x5_yb1 min v(x5.yb1) from=1.5n to=100n
meas tran high_x5_xb2 max v(x5.xb2) from=1.5n to=100n
meas tran low_x5_xb2 min v(x5.xb2) from=1.5n to=100n
meas tran high_x5_mb1a max v(x5.mb1a) from=1.5n to=100n
meas tran low_x5_mb1a min v(x5.mb1a) from=1.5n to=100n
meas tran high_x5_mb1b max v(x5.mb1b) from=1.5n to=100n
meas tran low_x5_mb1b min v(x5.mb1b) from=1.5n to=100n
meas tran high_x5_mb2a max v(x5.mb2a) from=1.5n to=100n
meas tran low_x5_mb2a min v(x5.mb2a) from=1.5n to=100n
meas tran high_x5_mb2b max v(x5.mb2b) from=1.5n to=100n
meas tran low_x5_mb2b min v(x5.mb2b) from=1.5n to=100n
meas tran high_x6_xs1 max v(x6.xs1) from=1.5n to=100n
meas tran low_x6_xs1 min v(x6.xs1) from=1.5n to=100n
meas tran high_x6_xs2 max v(x6.xs2) from=1.5n to=100n
meas tran low_x6_xs2 min v(x6.xs2) from=1.5n to=100n
meas tran high_x6_xs3 max v(x6.xs3) from=1.5n to=100n
meas tran low_x6_xs3 min v(x6.xs3) from=1.5n to=100n
meas tran high_x6_xs4 max v(x6.xs4) from=1.5n to=100n
meas tran low_x6_xs4 min v(x6.xs4) from=1.5n to=100n
meas tran high_x6_xs5 max v(x6.xs5) from=1.5n to=100n
meas tran low_x6_xs5 min v(x6.xs5) from=1.5n to=100n
meas tran high_x6_xs6 max v(x6.xs6) from=1.5n to=100n
meas tran low_x6_xs6 min v(x6.xs6) from=1.5n to=100n
meas tran high_x6_xs7 max v(x6.xs7) from=1.5n to=100n
meas tran low_x6_xs7 min v(x6.xs7) from=1.5n to=100n
meas tran high_x6_t0 max v(x6.t0) from=1.5n to=100n
meas tran low_x6_t0 min v(x6.t0) from=1.5n to=100n
meas tran high_x6_t1 max v(x6.t1) from=1.5n to=100n
meas tran low_x6_t1 min v(x6.t1) from=1.5n to=100n
meas tran high_x6_t2 max v(x6.t2) from=1.5n to=100n
meas tran low_x6_t2 min v(x6.t2) from=1.5n to=100n
meas tran high_x6_t3 max v(x6.t3) from=1.5n to=100n
meas tran low_x6_t3 min v(x6.t3) from=1.5n to=100n
meas tran high_x6_t4 max v(x6.t4) from=1.5n to=100n
meas tran low_x6_t4 min v(x6.t4) from=1.5n to=100n
meas tran high_x6_t5 max v(x6.t5) from=1.5n to=100n
meas tran low_x6_t5 min v(x6.t5) from=1.5n to=100n
meas tran high_x6_t6 max v(x6.t6) from=1.5n to=100n
meas tran low_x6_t6 min v(x6.t6) from=1.5n to=100n
meas tran high_x6_t7 max v(x6.t7) from=1.5n to=100n
meas tran low_x6_t7 min v(x6.t7) from=1.5n to=100n
meas tran high_x6_msel max v(x6.msel) from=1.5n to=100n
meas tran low_x6_msel min v(x6.msel) from=1.5n to=100n
meas tran high_x6_saeb max v(x6.saeb) from=1.5n to=100n
meas tran low_x6_saeb min v(x6.saeb) from=1.5n to=100n
meas tran high_x6_saem max v(x6.saem) from=1.5n to=100n
meas tran low_x6_saem min v(x6.saem) from=1.5n to=100n
meas tran high_x6_s max v(x6.s) from=1.5n to=100n
meas tran low_x6_s min v(x6.s) from=1.5n to=100n
meas tran high_x6_sb max v(x6.sb) from=1.5n to=100n
meas tran low_x6_sb min v(x6.sb) from=1.5n to=100n
meas tran high_x6_xb1 max v(x6.xb1) from=1.5n to=100n
meas tran low_x6_xb1 min v(x6.xb1) from=1.5n to=100n
meas tran high_x6_yb1 max v(x6.yb1) from=1.5n to=100n
meas tran low_x6_yb1 min v(x6.yb1) from=1.5n to=100n
meas tran high_x6_xb2 max v(x6.xb2) from=1.5n to=100n
meas tran low_x6_xb2 min v(x6.xb2) from=1.5n to=100n
meas tran high_x6_mb1a max v(x6.mb1a) from=1.5n to=100n
meas tran low_x6_mb1a min v(x6.mb1a) from=1.5n to=100n
meas tran high_x6_mb1b max v(x6.mb1b) from=1.5n to=100n
meas tran low_x6_mb1b min v(x6.mb1b) from=1.5n to=100n
meas tran high_x6_mb2a max v(x6.mb2a) from=1.5n to=100n
meas tran low_x6_mb2a min v(x6.mb2a) from=1.5n to=100n
meas tran high_x6_mb2b max v(x6.mb2b) from=1.5n to=100n
meas tran low_x6_mb2b min v(x6.mb2b) from=1.5n to=100n
meas tran high_x7_xs1 max v(x7.xs1) from=1.5n to=100n
meas tran low_x7_xs1 min v(x7.xs1) from=1.5n to=100n
meas tran high_x7_xs2 max v(x7.xs2) from=1.5n to=100n
meas tran low_x7_xs2 min v(x7.xs2) from=1.5n to=100n
meas tran high_x7_xs3 max v(x7.xs3) from=1.5n to=100n
meas tran low_x7_xs3 min v(x7.xs3) from=1.5n to=100n
meas tran high_x7_xs4 max v(x7.xs4) from=1.5n to=100n
meas tran low_x7_xs4 min v(x7.xs4) from=1.5n to=100n
meas tran high_x7_xs5 max v(x7.xs5) from=1.5n to=100n
meas tran low_x7_xs5 min v(x7.xs5) from=1.5n to=100n
meas tran high_x7_xs6 max v(x7.xs6) from=1.5n to=100n
meas tran low_x7_xs6 min v(x7.xs6) from=1.5n to=100n
meas tran high_x7_xs7 max v(x7.xs7) from=1.5n to=100n
meas tran low_x7_xs7 min v(x7.xs7) from=1.5n to=100n
meas tran high_x7_t0 max v(x7.t0) from=1.5n to=100n
meas tran low_x7_t0 min v(x7.t0) from=1.5n to=100n
meas tran high_x7_t1 max v(x7.t1) from=1.5n to=100n
meas tran low_x7_t1 min v(x7.t1) from=1.5n to=100n
meas tran high_x7_t2 max v(x7.t2) from=1.5n to=100n
meas tran low_x7_t2 min v(x7.t2) from=1.5n to=100n
meas tran high_x7_t3 max v(x7.t3) from=1.5n to=100n
meas tran low_x7_t3 min v(x7.t3) from=1.5n to=100n
meas tran high_x7_t4 max v(x7.t4) from=1.5n to=100n
meas tran low_x7_t4 min v(x7.t4) from=1.5n to=100n
meas tran high_x7_t5 max v(x7.t5) from=1.5n to=100n
meas tran low_x7_t5 min v(x7.t5) from=1.5n to=100n
meas tran high_x7_t6 max v(x7.t6) from=1.5n to=100n
meas tran low_x7_t6 min v(x7.t6) from=1.5n to=100n
meas tran high_x7_t7 max v(x7.t7) from=1.5n to=100n
meas tran low_x7_t7 min v(x7.t7) from=1.5n to=100n
meas tran high_x7_msel max v(x7.msel) from=1.5n to=100n
meas tran low_x7_msel min v(x7.msel) from=1.5n to=100n
meas tran high_x7_saeb max v(x7.saeb) from=1.5n to=100n
meas tran low_x7_saeb min v(x7.saeb) from=1.5n to=100n
meas tran high_x7_saem max v(x7.saem) from=1.5n to=100n
meas tran low_x7_saem min v(x7.saem) from=1.5n to=100n
meas tran high_x7_s max v(x7.s) from=1.5n to=100n
meas tran low_x7_s min v(x7.s) from=1.5n to=100n
meas tran high_x7_sb max v(x7.sb) from=1.5n to=100n
meas tran low_x7_sb min v(x7.sb) from=1.5n to=100n
meas tran high_x7_xb1 max v(x7.xb1) from=1.5n to=100n
meas tran low_x7_xb1 min v(x7.xb1) from=1.5n to=100n
meas tran high_x7_yb1 max v(x7.yb1) from=1.5n to=100n
meas tran low_x7_yb1 min v(x7.yb1) from=1.5n to=100n
meas tran high_x7_xb2 max v(x7.xb2) from=1.5n to=100n
meas tran low_x7_xb2 min v(x7.xb2) from=1.5n to=100n
meas tran high_x7_mb1a max v(x7.mb1a) from=1.5n to=100n
meas tran low_x7_mb1a min v(x7.mb1a) from=1.5n to=100n
meas tran high_x7_mb1b max v(x7.mb1b) from=1.5n to=100n
meas tran low_x7_mb1b min v(x7.mb1b) from=1.5n to=100n
meas tran high_x7_mb2a max v(x7.mb2a) from=1.5n to=100n
meas tran low_x7_mb2a min v(x7.mb2a) from=1.5n to=100n
meas tran high_x7_mb2b max v(x7.mb2b) from=1.5n to=100n
meas tran low_x7_mb2b min v(x7.mb2b) from=1.5n to=100n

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

* excursion past the rails over all inner nodes, positive when past
compose high0 values high_x0_xs1 high_x0_xs2 high_x0_xs3 high_x0_xs4 high_x0_xs5 high_x0_xs6 high_x0_xs7 high_x0_t0 high_x0_t1 high_x0_t2 high_x0_t3 high_x0_t4 high_x0_t5 high_x0_t6 high_x0_t7 high_x0_msel high_x0_saeb high_x0_saem high_x0_s high_x0_sb high_x0_xb1 high_x0_yb1 high_x0_xb2 high_x0_mb1a high_x0_mb1b high_x0_mb2a high_x0_mb2b
compose low0 values low_x0_xs1 low_x0_xs2 low_x0_xs3 low_x0_xs4 low_x0_xs5 low_x0_xs6 low_x0_xs7 low_x0_t0 low_x0_t1 low_x0_t2 low_x0_t3 low_x0_t4 low_x0_t5 low_x0_t6 low_x0_t7 low_x0_msel low_x0_saeb low_x0_saem low_x0_s low_x0_sb low_x0_xb1 low_x0_yb1 low_x0_xb2 low_x0_mb1a low_x0_mb1b low_x0_mb2a low_x0_mb2b
compose high1 values high_x1_xs1 high_x1_xs2 high_x1_xs3 high_x1_xs4 high_x1_xs5 high_x1_xs6 high_x1_xs7 high_x1_t0 high_x1_t1 high_x1_t2 high_x1_t3 high_x1_t4 high_x1_t5 high_x1_t6 high_x1_t7 high_x1_msel high_x1_saeb high_x1_saem high_x1_s high_x1_sb high_x1_xb1 high_x1_yb1 high_x1_xb2 high_x1_mb1a high_x1_mb1b high_x1_mb2a high_x1_mb2b
compose low1 values low_x1_xs1 low_x1_xs2 low_x1_xs3 low_x1_xs4 low_x1_xs5 low_x1_xs6 low_x1_xs7 low_x1_t0 low_x1_t1 low_x1_t2 low_x1_t3 low_x1_t4 low_x1_t5 low_x1_t6 low_x1_t7 low_x1_msel low_x1_saeb low_x1_saem low_x1_s low_x1_sb low_x1_xb1 low_x1_yb1 low_x1_xb2 low_x1_mb1a low_x1_mb1b low_x1_mb2a low_x1_mb2b
compose high2 values high_x2_xs1 high_x2_xs2 high_x2_xs3 high_x2_xs4 high_x2_xs5 high_x2_xs6 high_x2_xs7 high_x2_t0 high_x2_t1 high_x2_t2 high_x2_t3 high_x2_t4 high_x2_t5 high_x2_t6 high_x2_t7 high_x2_msel high_x2_saeb high_x2_saem high_x2_s high_x2_sb high_x2_xb1 high_x2_yb1 high_x2_xb2 high_x2_mb1a high_x2_mb1b high_x2_mb2a high_x2_mb2b
compose low2 values low_x2_xs1 low_x2_xs2 low_x2_xs3 low_x2_xs4 low_x2_xs5 low_x2_xs6 low_x2_xs7 low_x2_t0 low_x2_t1 low_x2_t2 low_x2_t3 low_x2_t4 low_x2_t5 low_x2_t6 low_x2_t7 low_x2_msel low_x2_saeb low_x2_saem low_x2_s low_x2_sb low_x2_xb1 low_x2_yb1 low_x2_xb2 low_x2_mb1a low_x2_mb1b low_x2_mb2a low_x2_mb2b
compose high3 values high_x3_xs1 high_x3_xs2 high_x3_xs3 high_x3_xs4 high_x3_xs5 high_x3_xs6 high_x3_xs7 high_x3_t0 high_x3_t1 high_x3_t2 high_x3_t3 high_x3_t4 high_x3_t5 high_x3_t6 high_x3_t7 high_x3_msel high_x3_saeb high_x3_saem high_x3_s high_x3_sb high_x3_xb1 high_x3_yb1 high_x3_xb2 high_x3_mb1a high_x3_mb1b high_x3_mb2a high_x3_mb2b
compose low3 values low_x3_xs1 low_x3_xs2 low_x3_xs3 low_x3_xs4 low_x3_xs5 low_x3_xs6 low_x3_xs7 low_x3_t0 low_x3_t1 low_x3_t2 low_x3_t3 low_x3_t4 low_x3_t5 low_x3_t6 low_x3_t7 low_x3_msel low_x3_saeb low_x3_saem low_x3_s low_x3_sb low_x3_xb1 low_x3_yb1 low_x3_xb2 low_x3_mb1a low_x3_mb1b low_x3_mb2a low_x3_mb2b
compose high4 values high_x4_xs1 high_x4_xs2 high_x4_xs3 high_x4_xs4 high_x4_xs5 high_x4_xs6 high_x4_xs7 high_x4_t0 high_x4_t1 high_x4_t2 high_x4_t3 high_x4_t4 high_x4_t5 high_x4_t6 high_x4_t7 high_x4_msel high_x4_saeb high_x4_saem high_x4_s high_x4_sb high_x4_xb1 high_x4_yb1 high_x4_xb2 high_x4_mb1a high_x4_mb1b high_x4_mb2a high_x4_mb2b
compose low4 values low_x4_xs1 low_x4_xs2 low_x4_xs3 low_x4_xs4 low_x4_xs5 low_x4_xs6 low_x4_xs7 low_x4_t0 low_x4_t1 low_x4_t2 low_x4_t3 low_x4_t4 low_x4_t5 low_x4_t6 low_x4_t7 low_x4_msel low_x4_saeb low_x4_saem low_x4_s low_x4_sb low_x4_xb1 low_x4_yb1 low_x4_xb2 low_x4_mb1a low_x4_mb1b low_x4_mb2a low_x4_mb2b
compose high5 values high_x5_xs1 high_x5_xs2 high_x5_xs3 high_x5_xs4 high_x5_xs5 high_x5_xs6 high_x5_xs7 high_x5_t0 high_x5_t1 high_x5_t2 high_x5_t3 high_x5_t4 high_x5_t5 high_x5_t6 high_x5_t7 high_x5_msel high_x5_saeb high_x5_saem high_x5_s high_x5_sb high_x5_xb1 high_x5_yb1 high_x5_xb2 high_x5_mb1a high_x5_mb1b high_x5_mb2a high_x5_mb2b
compose low5 values low_x5_xs1 low_x5_xs2 low_x5_xs3 low_x5_xs4 low_x5_xs5 low_x5_xs6 low_x5_xs7 low_x5_t0 low_x5_t1 low_x5_t2 low_x5_t3 low_x5_t4 low_x5_t5 low_x5_t6 low_x5_t7 low_x5_msel low_x5_saeb low_x5_saem low_x5_s low_x5_sb low_x5_xb1 low_x5_yb1 low_x5_xb2 low_x5_mb1a low_x5_mb1b low_x5_mb2a low_x5_mb2b
compose high6 values high_x6_xs1 high_x6_xs2 high_x6_xs3 high_x6_xs4 high_x6_xs5 high_x6_xs6 high_x6_xs7 high_x6_t0 high_x6_t1 high_x6_t2 high_x6_t3 high_x6_t4 high_x6_t5 high_x6_t6 high_x6_t7 high_x6_msel high_x6_saeb high_x6_saem high_x6_s high_x6_sb high_x6_xb1 high_x6_yb1 high_x6_xb2 high_x6_mb1a high_x6_mb1b high_x6_mb2a high_x6_mb2b
compose low6 values low_x6_xs1 low_x6_xs2 low_x6_xs3 low_x6_xs4 low_x6_xs5 low_x6_xs6 low_x6_xs7 low_x6_t0 low_x6_t1 low_x6_t2 low_x6_t3 low_x6_t4 low_x6_t5 low_x6_t6 low_x6_t7 low_x6_msel low_x6_saeb low_x6_saem low_x6_s low_x6_sb low_x6_xb1 low_x6_yb1 low_x6_xb2 low_x6_mb1a low_x6_mb1b low_x6_mb2a low_x6_mb2b
compose high7 values high_x7_xs1 high_x7_xs2 high_x7_xs3 high_x7_xs4 high_x7_xs5 high_x7_xs6 high_x7_xs7 high_x7_t0 high_x7_t1 high_x7_t2 high_x7_t3 high_x7_t4 high_x7_t5 high_x7_t6 high_x7_t7 high_x7_msel high_x7_saeb high_x7_saem high_x7_s high_x7_sb high_x7_xb1 high_x7_yb1 high_x7_xb2 high_x7_mb1a high_x7_mb1b high_x7_mb2a high_x7_mb2b
compose low7 values low_x7_xs1 low_x7_xs2 low_x7_xs3 low_x7_xs4 low_x7_xs5 low_x7_xs6 low_x7_xs7 low_x7_t0 low_x7_t1 low_x7_t2 low_x7_t3 low_x7_t4 low_x7_t5 low_x7_t6 low_x7_t7 low_x7_msel low_x7_saeb low_x7_saem low_x7_s low_x7_sb low_x7_xb1 low_x7_yb1 low_x7_xb2 low_x7_mb1a low_x7_mb1b low_x7_mb2a low_x7_mb2b
compose highs values vecmax(high0) vecmax(high1) vecmax(high2) vecmax(high3) vecmax(high4) vecmax(high5) vecmax(high6) vecmax(high7)
compose lows values vecmin(low0) vecmin(low1) vecmin(low2) vecmin(low3) vecmin(low4) vecmin(low5) vecmin(low6) vecmin(low7)
let over_vdd_v = vecmax(highs) - supply
let under_vss_v = -vecmin(lows)
print delay_c0_ns delay_c1_ns delay_c2_ns delay_c3_ns delay_c4_ns delay_c5_ns delay_c6_ns delay_c7_ns
print base_ns step_min_ns step_max_ns step_mean_ns fall_ns rise_ns repeat_shift_ns standby_na energy_pj
print over_vdd_v under_vss_v
.endc
