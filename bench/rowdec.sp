* dabram rowdec: every address raises exactly its own RWL, WWL and header gate
.include ../spice/dabram_rowdec.spice
.param vdd=0.8
.param period=20n

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
VDD vdd 0 {vdd}
VSS vss 0 0

* ----------------------------------------------------------------------------
* stimulus through 2 kOhm, 1 ns edges
* ----------------------------------------------------------------------------
* Address k is held for period k. Each enable pulses once a period, after the
* address has settled.
VA0 a0s 0 pwl(0 0 20n {0*vdd} 21n {1*vdd} 40n {1*vdd} 41n {0*vdd} 60n {0*vdd} 61n {1*vdd} 80n {1*vdd} 81n {0*vdd} 100n {0*vdd} 101n {1*vdd} 120n {1*vdd} 121n {0*vdd} 140n {0*vdd} 141n {1*vdd} 160n {1*vdd} 161n {0*vdd} 180n {0*vdd} 181n {1*vdd} 200n {1*vdd} 201n {0*vdd} 220n {0*vdd} 221n {1*vdd} 240n {1*vdd} 241n {0*vdd} 260n {0*vdd} 261n {1*vdd} 280n {1*vdd} 281n {0*vdd} 300n {0*vdd} 301n {1*vdd})
RA0 a0s a0 2k
VA1 a1s 0 pwl(0 0 40n {0*vdd} 41n {1*vdd} 80n {1*vdd} 81n {0*vdd} 120n {0*vdd} 121n {1*vdd} 160n {1*vdd} 161n {0*vdd} 200n {0*vdd} 201n {1*vdd} 240n {1*vdd} 241n {0*vdd} 280n {0*vdd} 281n {1*vdd})
RA1 a1s a1 2k
VA2 a2s 0 pwl(0 0 80n {0*vdd} 81n {1*vdd} 160n {1*vdd} 161n {0*vdd} 240n {0*vdd} 241n {1*vdd})
RA2 a2s a2 2k
VA3 a3s 0 pwl(0 0 160n {0*vdd} 161n {1*vdd})
RA3 a3s a3 2k
VRWLEN rwlens 0 pulse(0 {vdd} 5n 1n 1n 8n {period})
RRWLEN rwlens rwlen 2k
VWWLEN wwlens 0 pulse(0 {vdd} 5n 1n 1n 8n {period})
RWWLEN wwlens wwlen 2k
VFLOAT floats 0 pulse(0 {vdd} 5n 1n 1n 8n {period})
RFLOAT floats float 2k

* ----------------------------------------------------------------------------
* decoder and row loads
* ----------------------------------------------------------------------------
XDUT a0 a1 a2 a3 rwlen wwlen float
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vvdd0 vvdd1 vvdd2 vvdd3 vvdd4 vvdd5 vvdd6 vvdd7 vvdd8 vvdd9 vvdd10 vvdd11 vvdd12 vvdd13 vvdd14 vvdd15
+ rwlr vdd vdd vss dabram_rowdec
CR0 rwl0 0 22f
CW0 wwl0 0 20f
CV0 vvdd0 0 8f
CR1 rwl1 0 22f
CW1 wwl1 0 20f
CV1 vvdd1 0 8f
CR2 rwl2 0 22f
CW2 wwl2 0 20f
CV2 vvdd2 0 8f
CR3 rwl3 0 22f
CW3 wwl3 0 20f
CV3 vvdd3 0 8f
CR4 rwl4 0 22f
CW4 wwl4 0 20f
CV4 vvdd4 0 8f
CR5 rwl5 0 22f
CW5 wwl5 0 20f
CV5 vvdd5 0 8f
CR6 rwl6 0 22f
CW6 wwl6 0 20f
CV6 vvdd6 0 8f
CR7 rwl7 0 22f
CW7 wwl7 0 20f
CV7 vvdd7 0 8f
CR8 rwl8 0 22f
CW8 wwl8 0 20f
CV8 vvdd8 0 8f
CR9 rwl9 0 22f
CW9 wwl9 0 20f
CV9 vvdd9 0 8f
CR10 rwl10 0 22f
CW10 wwl10 0 20f
CV10 vvdd10 0 8f
CR11 rwl11 0 22f
CW11 wwl11 0 20f
CV11 vvdd11 0 8f
CR12 rwl12 0 22f
CW12 wwl12 0 20f
CV12 vvdd12 0 8f
CR13 rwl13 0 22f
CW13 wwl13 0 20f
CV13 vvdd13 0 8f
CR14 rwl14 0 22f
CW14 wwl14 0 20f
CV14 vvdd14 0 8f
CR15 rwl15 0 22f
CW15 wwl15 0 20f
CV15 vvdd15 0 8f

.save v(vdd) v(rwlen) v(rwl0) v(wwl0) v(xdut.xr0.hg) v(rwl1) v(wwl1) v(xdut.xr1.hg) v(rwl2) v(wwl2) v(xdut.xr2.hg) v(rwl3) v(wwl3) v(xdut.xr3.hg) v(rwl4) v(wwl4) v(xdut.xr4.hg) v(rwl5) v(wwl5) v(xdut.xr5.hg) v(rwl6) v(wwl6) v(xdut.xr6.hg) v(rwl7) v(wwl7) v(xdut.xr7.hg) v(rwl8) v(wwl8) v(xdut.xr8.hg) v(rwl9) v(wwl9) v(xdut.xr9.hg) v(rwl10) v(wwl10) v(xdut.xr10.hg) v(rwl11) v(wwl11) v(xdut.xr11.hg) v(rwl12) v(wwl12) v(xdut.xr12.hg) v(rwl13) v(wwl13) v(xdut.xr13.hg) v(rwl14) v(wwl14) v(xdut.xr14.hg) v(rwl15) v(wwl15) v(xdut.xr15.hg)

.control
tran 0.05n 320n
let vsup = v(vdd)[0]
let hg0 = v(xdut.xr0.hg)
let hg1 = v(xdut.xr1.hg)
let hg2 = v(xdut.xr2.hg)
let hg3 = v(xdut.xr3.hg)
let hg4 = v(xdut.xr4.hg)
let hg5 = v(xdut.xr5.hg)
let hg6 = v(xdut.xr6.hg)
let hg7 = v(xdut.xr7.hg)
let hg8 = v(xdut.xr8.hg)
let hg9 = v(xdut.xr9.hg)
let hg10 = v(xdut.xr10.hg)
let hg11 = v(xdut.xr11.hg)
let hg12 = v(xdut.xr12.hg)
let hg13 = v(xdut.xr13.hg)
let hg14 = v(xdut.xr14.hg)
let hg15 = v(xdut.xr15.hg)
let decode_ok = 0
let k = 0
while k < 16
  let when = (k * 20 + 10) * 1e-9
  let r = 0
  while r < 16
    let want = 0
    if r = k
      let want = 1
    end
    meas tran level_rwl find v(rwl$&r) at=$&when
    meas tran level_wwl find v(wwl$&r) at=$&when
    meas tran level_hdr find hg$&r at=$&when
    let high = 0.9 * vsup
    let low = 0.1 * vsup
    if want = 1
      let decode_ok = decode_ok + (level_rwl gt high) + (level_wwl gt high) + (level_hdr gt high)
    else
      let decode_ok = decode_ok + (level_rwl lt low) + (level_wwl lt low) + (level_hdr lt low)
    end
    let r = r + 1
  end
  let k = k + 1
end
* 16 addresses x 16 rows x 3 lines = 768 when only the addressed row responds
print decode_ok
let half = vsup / 2
meas tran rwl_delay trig v(rwlen) val=$&half rise=1 targ v(rwl0) val=$&half rise=1
let rwl_delay_ns = rwl_delay * 1e9
print rwl_delay_ns
.endc
