* dabram ctrl: input flops, read and write one-shots, precharge, standby
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dabram_ctrl.spice
.param vdd=0.8
* Trapezoidal at a tight tolerance, because gear stalls at ff on the input
* edges.
.option reltol=1e-4

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* The block has its own source, so standby current leaves out the stand-in
* sense timing below.
VCTRL  vdd       0 {vdd}
VBENCH vdd_bench 0 {vdd}

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* Rising edges at 40, 90, 140, 190 and 240 ns, then the clock stops low.
* Inputs move 10 ns ahead of each edge. Cycles are write 3, write C, read 3,
* read C, write 5 with REN high, then idle with new inputs and WEN high.
VCLK  clk_in  0 pwl(0 0 40n 0 41n {vdd} 65n {vdd} 66n 0 90n 0 91n {vdd} 115n {vdd} 116n 0
+ 140n 0 141n {vdd} 165n {vdd} 166n 0 190n 0 191n {vdd} 215n {vdd} 216n 0 240n 0 241n {vdd} 265n {vdd} 266n 0)
VA0   a0_in   0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VA1   a1_in   0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VA2   a2_in   0 pwl(0 0 80n 0 81n {vdd} 130n {vdd} 131n 0 180n 0 181n {vdd} 280n {vdd} 281n 0)
VA3   a3_in   0 pwl(0 0 80n 0 81n {vdd} 130n {vdd} 131n 0 180n 0 181n {vdd} 230n {vdd} 231n 0 280n 0 281n {vdd})
VD0   d0_in   0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VD1   d1_in   0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VD2   d2_in   0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD3   d3_in   0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD4   d4_in   0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD5   d5_in   0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD6   d6_in   0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VD7   d7_in   0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VD8   d8_in   0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VD9   d9_in   0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VD10  d10_in  0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD11  d11_in  0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD12  d12_in  0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD13  d13_in  0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 230n 0 231n {vdd} 280n {vdd} 281n 0)
VD14  d14_in  0 pwl(0 0 80n 0 81n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VD15  d15_in  0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 130n 0 131n {vdd} 180n {vdd} 181n 0 280n 0 281n {vdd})
VWEN  wen_in  0 pwl(0 0 30n 0 31n {vdd} 130n {vdd} 131n 0 230n 0 231n {vdd})
VREN  ren_in  0 pwl(0 0 130n 0 131n {vdd} 280n {vdd} 281n 0)

RCLK  clk_in  clk  2k
RA0   a0_in   a0   2k
RA1   a1_in   a1   2k
RA2   a2_in   a2   2k
RA3   a3_in   a3   2k
RD0   d0_in   d0   2k
RD1   d1_in   d1   2k
RD2   d2_in   d2   2k
RD3   d3_in   d3   2k
RD4   d4_in   d4   2k
RD5   d5_in   d5   2k
RD6   d6_in   d6   2k
RD7   d7_in   d7   2k
RD8   d8_in   d8   2k
RD9   d9_in   d9   2k
RD10  d10_in  d10  2k
RD11  d11_in  d11  2k
RD12  d12_in  d12  2k
RD13  d13_in  d13  2k
RD14  d14_in  d14  2k
RD15  d15_in  d15  2k
RWEN  wen_in  wen  2k
RREN  ren_in  ren  2k

* ----------------------------------------------------------------------------
* block under test
* ----------------------------------------------------------------------------
XDUT clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ren wen sae rwlr
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rwlen wwlen float preb vdd 0 dabram_ctrl

* ----------------------------------------------------------------------------
* sense timing stand-ins
* ----------------------------------------------------------------------------
* SAE about 5 ns after RWLEN
XSAE1 sae1 rwlen vdd_bench 0 sg13g2_dlygate4sd3_1
XSAE2 sae2 sae1  vdd_bench 0 sg13g2_dlygate4sd3_1
XSAE3 sae3 sae2  vdd_bench 0 sg13g2_dlygate4sd3_1
XSAE4 sae4 sae3  vdd_bench 0 sg13g2_dlygate4sd3_1
XSAE5 sae5 sae4  vdd_bench 0 sg13g2_dlygate4sd3_1
XSAE6 sae  sae5  vdd_bench 0 sg13g2_dlygate4sd3_1

* far-end read wordline about 1 ns after RWLEN
XRWR1 rwlr1 rwlen vdd_bench 0 sg13g2_buf_1
XRWR2 rwlr2 rwlr1 vdd_bench 0 sg13g2_buf_1
XRWR3 rwlr3 rwlr2 vdd_bench 0 sg13g2_buf_1
XRWR4 rwlr4 rwlr3 vdd_bench 0 sg13g2_buf_1
XRWR5 rwlr  rwlr4 vdd_bench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
CAQ0  aq0   0 10f
CAQ1  aq1   0 10f
CAQ2  aq2   0 10f
CAQ3  aq3   0 10f
CDQ0  dq0   0 10f
CDQ1  dq1   0 10f
CDQ2  dq2   0 10f
CDQ3  dq3   0 10f
CDQ4  dq4   0 10f
CDQ5  dq5   0 10f
CDQ6  dq6   0 10f
CDQ7  dq7   0 10f
CDQ8  dq8   0 10f
CDQ9  dq9   0 10f
CDQ10 dq10  0 10f
CDQ11 dq11  0 10f
CDQ12 dq12  0 10f
CDQ13 dq13  0 10f
CDQ14 dq14  0 10f
CDQ15 dq15  0 10f
CRWL  rwlen 0 25f
CWWL  wwlen 0 20f
CFLT  float 0 20f
CPRE  preb  0 40f

* ----------------------------------------------------------------------------
* power-up state
* ----------------------------------------------------------------------------
* Both one-shots start clear. The input flops are set by their first edge.
.ic v(xdut.read_flag)=0  v(xdut.xrf.net5)=0 v(xdut.xrf.net1)={vdd}
.ic v(xdut.write_flag)=0 v(xdut.xwf.net5)=0 v(xdut.xwf.net1)={vdd}

* ----------------------------------------------------------------------------
* run and figures
* ----------------------------------------------------------------------------
.save v(vdd) i(vctrl) v(clk) v(sae) v(rwlen) v(wwlen) v(float) v(preb)
.save v(aq0) v(aq1) v(aq2) v(aq3)
.save v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)
.save v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)
.save v(xdut.read_flag) v(xdut.read_settled) v(xdut.write_flag) v(xdut.write_reset_b)
.save v(xdut.write_settled) v(xdut.float_end) v(xdut.restore_end)
.save v(xdut.float1) v(xdut.float2) v(xdut.float3) v(xdut.float4) v(xdut.float5)
.save v(xdut.float6) v(xdut.float7) v(xdut.float8) v(xdut.float9) v(xdut.float10)
.save v(xdut.restore1) v(xdut.restore2) v(xdut.restore3)
* Flop stack nodes charge through leakage for microseconds after the last
* edge, so the idle stretch is long and the standby window comes at its end.
.tran 0.2n 6u 0 5n

.control
run
let half = v(vdd)[0] / 2

* write, first cycle
meas tran t_clk1     when v(clk)=$&half   rise=1 td=35n
meas tran t_wwlen_r  when v(wwlen)=$&half rise=1 td=35n
meas tran t_wwlen_f  when v(wwlen)=$&half fall=1 td=35n
meas tran t_float_r  when v(float)=$&half rise=1 td=35n
meas tran t_float_f  when v(float)=$&half fall=1 td=35n
let clk_to_wwlen_ns = (t_wwlen_r - t_clk1) * 1e9
let float_ns        = (t_float_f - t_float_r) * 1e9
let restore_ns      = (t_wwlen_f - t_float_f) * 1e9
let wwlen_ns        = (t_wwlen_f - t_wwlen_r) * 1e9

* last internal node back to rest after the first write
let t_last = 0
foreach node write_flag write_settled float1 float2 float3 float4 float5 float6 float7 float8 float9 float10 float_end restore1 restore2 restore3 restore_end
  meas tran t_node when v(xdut.$node)=$&half fall=1 td=35n
  if t_node > t_last
    let t_last = t_node
  end
end
meas tran t_reset when v(xdut.write_reset_b)=$&half rise=1 td=35n
if t_reset > t_last
  let t_last = t_reset
end
let chain_done_ns = (t_last - t_clk1) * 1e9

* read, third cycle
meas tran t_clk3    when v(clk)=$&half                rise=1 td=135n
meas tran t_rf_r    when v(xdut.read_flag)=$&half     rise=1 td=135n
meas tran t_rs_r    when v(xdut.read_settled)=$&half  rise=1 td=135n
meas tran t_rwlen_r when v(rwlen)=$&half              rise=1 td=135n
meas tran t_sae_f   when v(sae)=$&half                fall=1 td=135n
meas tran t_preb_f  when v(preb)=$&half               fall=1 td=135n
let t_address = 0
foreach sig aq0 aq1 aq2 aq3
  meas tran t_bit when v($sig)=$&half cross=1 td=135n
  if t_bit > t_address
    let t_address = t_bit
  end
end
let clk_to_rwlen_ns = (t_rwlen_r - t_clk3) * 1e9
let address_lead_ns = (t_rwlen_r - t_address) * 1e9
let settle_ns       = (t_rs_r - t_rf_r) * 1e9
let prebr_ns        = (t_preb_f - t_sae_f) * 1e9

* ----------------------------------------------------------------------------
* events: edge counts per window and levels at window ends
* ----------------------------------------------------------------------------
* Windows run from 5 ns before each edge. Window 0 is power-up, 6 is idle.
compose window_start values 0    35n  85n  135n 185n 235n 285n
compose window_end   values 35n  85n  135n 185n 235n 285n 6u
compose sample_at    values 34n  84n  134n 184n 234n 284n 5.999u
compose up_rwlen     values 0 0 0 1 1 0 0
compose down_rwlen   values 0 0 0 1 1 0 0
compose up_preb      values 0 0 0 1 1 0 0
compose down_preb    values 0 0 0 1 1 0 0
compose up_wwlen     values 0 1 1 0 0 1 0
compose down_wwlen   values 0 1 1 0 0 1 0
compose up_float     values 0 1 1 0 0 1 0
compose down_float   values 0 1 1 0 0 1 0
compose aq_word      values 0 3 12 3 12 5 5
compose dq_word      values 0 42405 23130 23130 23130 15420 15420

let events_ok = 0
let n = length(time)
let later = time[1,n-1]

foreach sig rwlen preb wwlen float
  let high  = v($sig) gt half
  let rises = high[1,n-1] gt high[0,n-2]
  let falls = high[1,n-1] lt high[0,n-2]
  let up_expected   = up_$sig
  let down_expected = down_$sig
  let k = 0
  while k < 7
    let inside = (later ge window_start[k]) * (later lt window_end[k])
    let up_count   = floor(mean(rises * inside) * length(inside) + 0.5)
    let down_count = floor(mean(falls * inside) * length(inside) + 0.5)
    if up_count = up_expected[k]
      let events_ok = events_ok + 1
    else
      echo missed: $sig rising edges in window $&k, $&up_count seen
    end
    if down_count = down_expected[k]
      let events_ok = events_ok + 1
    else
      echo missed: $sig falling edges in window $&k, $&down_count seen
    end
    let k = k + 1
  end
  meas tran level_end find v($sig) at=5.999u
  if level_end < half
    let events_ok = events_ok + 1
  else
    echo missed: $sig high in standby
  end
end

let bit = 0
foreach sig aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
  if bit < 4
    let word = aq_word
    let place = bit
  else
    let word = dq_word
    let place = bit - 4
  end
  let high  = v($sig) gt half
  let moves = abs(high[1,n-1] - high[0,n-2])
  let k = 1
  while k < 7
    let expected = floor(word[k] / 2^place) % 2
    let sample_time = sample_at[k]
    meas tran level find v($sig) at=$&sample_time
    if (level > half) = expected
      let events_ok = events_ok + 1
    else
      echo missed: $sig level in window $&k
    end
    if k > 1
      let previous = floor(word[k-1] / 2^place) % 2
      let inside = (later ge window_start[k]) * (later lt window_end[k])
      let move_count = floor(mean(moves * inside) * length(inside) + 0.5)
      if move_count = abs(expected - previous)
        let events_ok = events_ok + 1
      else
        echo missed: $sig edges in window $&k, $&move_count seen
      end
    end
    let k = k + 1
  end
  let bit = bit + 1
end

* ----------------------------------------------------------------------------
* standby, clock stopped low, 5 us after the last activity
* ----------------------------------------------------------------------------
meas tran i_standby avg i(vctrl) from=5u to=6u
let standby_na = -i_standby * 1e9

echo clk_to_rwlen_ns = $&clk_to_rwlen_ns
echo settle_ns = $&settle_ns
echo address_lead_ns = $&address_lead_ns
echo clk_to_wwlen_ns = $&clk_to_wwlen_ns
echo float_ns = $&float_ns
echo restore_ns = $&restore_ns
echo wwlen_ns = $&wwlen_ns
echo chain_done_ns = $&chain_done_ns
echo prebr_ns = $&prebr_ns
* expected 280: 4 outputs x 7 windows x 2 edge counts, 4 idle levels,
* 20 flops x 6 levels, 20 flops x 5 edge counts
echo events_ok = $&events_ok
echo standby_na = $&standby_na
.endc
