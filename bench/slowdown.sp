* dabram slowdown: kit-cell logic path, slow Liberty point against 0.8 V, 0 C
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=0.8
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supply and pins through 2 kOhm
* ----------------------------------------------------------------------------
* Reset clears the launch flop, then D is high at the first clock edge (Q
* rises) and low at the second (Q falls).
VDD    vdd      0 {vdd}
VCLK   clk_src  0 pwl(0 0 10n 0 11n {vdd} 25n {vdd} 26n 0 40n 0 41n {vdd} 55n {vdd} 56n 0)
VD     d_src    0 pwl(0 0 3n 0 4n {vdd} 25n {vdd} 26n 0)
VRST   rst_src  0 pwl(0 0 2n 0 3n {vdd})
RCLK   clk_src  clk      2k
RD     d_src    d        2k
RRST   rst_src  reset_b  2k

* ----------------------------------------------------------------------------
* path
* ----------------------------------------------------------------------------
* One cell of each common kind, side inputs at their passing level, each
* loaded by the next stage and the last by a flop's D pin.
XLAUNCH q       clk     d       reset_b vdd 0 sg13g2_dfrbpq_1
XNAND3  n1      q       vdd     vdd     vdd 0 sg13g2_nand3_1
XNOR2   n2      n1      0       vdd     0   sg13g2_nor2_1
XXOR2   n3      n2      0       vdd     0   sg13g2_xor2_1
XAO21   n4      n3      vdd     0       vdd 0 sg13g2_a21o_1
XNAND2  n5      n4      vdd     vdd     0   sg13g2_nand2_1
XMUX2   n6      n5      0       0       vdd 0 sg13g2_mux2_1
XINV    n7      n6      vdd     0       sg13g2_inv_1
XCAPTURE q_load 0       n7      vdd     vdd 0 sg13g2_dfrbpq_1

.save v(clk) v(q) v(n7)

.control
* ----------------------------------------------------------------------------
* slow Liberty point, 1.08 V and 125 C
* ----------------------------------------------------------------------------
* Every reset brings back the netlist's own .temp, so the temperature is set
* after it.
alterparam vdd=1.08
reset
option temp=125
tran 5p 60n
let half_slow = 1.08 / 2
meas tran clk_rise1_slow when v(clk)=$&half_slow rise=1
meas tran clk_rise2_slow when v(clk)=$&half_slow rise=2
meas tran out_rise_slow  when v(n7)=$&half_slow  rise=1 td=10n
meas tran out_fall_slow  when v(n7)=$&half_slow  fall=1 td=40n
let slow_rise_ns = (out_rise_slow - clk_rise1_slow) * 1e9
let slow_fall_ns = (out_fall_slow - clk_rise2_slow) * 1e9
let path_slow_ns = slow_rise_ns
if slow_fall_ns > path_slow_ns
  let path_slow_ns = slow_fall_ns
end
echo slow_rise_ns = $&slow_rise_ns
echo slow_fall_ns = $&slow_fall_ns
echo path_slow_ns = $&path_slow_ns

* Vectors stay in their own run's plot, so the slow path is kept as text
set path_slow = $&path_slow_ns

* ----------------------------------------------------------------------------
* low supply, 0.8 V and 0 C
* ----------------------------------------------------------------------------
alterparam vdd=0.8
reset
option temp=0
tran 5p 60n
let half_low = 0.8 / 2
meas tran clk_rise1_low when v(clk)=$&half_low rise=1
meas tran clk_rise2_low when v(clk)=$&half_low rise=2
meas tran out_rise_low  when v(n7)=$&half_low  rise=1 td=10n
meas tran out_fall_low  when v(n7)=$&half_low  fall=1 td=40n
let low_rise_ns = (out_rise_low - clk_rise1_low) * 1e9
let low_fall_ns = (out_fall_low - clk_rise2_low) * 1e9
let path_0v8_ns = low_rise_ns
if low_fall_ns > path_0v8_ns
  let path_0v8_ns = low_fall_ns
end
let slowdown = path_0v8_ns / $path_slow
echo low_rise_ns = $&low_rise_ns
echo low_fall_ns = $&low_fall_ns
echo path_0v8_ns = $&path_0v8_ns
echo slowdown = $&slowdown
.endc
