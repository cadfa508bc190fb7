* dabram hold_snm: butterfly hold SNM of one bitcell, rotated-axis method
.include ../spice/dabram_bitcell.spice
.param vdd=0.8
.param root2=1.41421356

* ----------------------------------------------------------------------------
* supplies and hold bias
* ----------------------------------------------------------------------------
VDD   vdd 0 {vdd}
VSS   vss 0 0
VWWL  wwl 0 0
VRWL  rwl 0 0
VWBL  wbl 0 {vdd}
VWBLB wblb 0 {vdd}

* ----------------------------------------------------------------------------
* two cells, each with one latch node forced
* ----------------------------------------------------------------------------
* The loop of a cell can't be cut inside its subcircuit, so each curve comes
* from its own cell: cell a gives QB(Q) and cell b gives Q(QB). Under
* mismatch the two halves are independent draws, as in one real cell.
* The forcing sources close a loop through the inverter at u = x - y
* along the rotated axis, so the DC solution lies on the curve.
XA wbl wblb rbla wwl rwl vdd vdd vss dabram_bitcell
XB wbl wblb rblb wwl rwl vdd vdd vss dabram_bitcell
VRBLA rbla 0 {vdd}
VRBLB rblb 0 {vdd}
VU u 0 0
EQA xa.q  0 vol='v(xa.qb) + root2*v(u)'
EQB xb.qb 0 vol='v(xb.q) - root2*v(u)'

* v along the rotated axis for each curve, and their difference
ED d 0 vol='(v(xa.q) + v(xa.qb) - v(xb.q) - v(xb.qb)) / root2'

.control
dc VU -0.6 0.6 0.002
meas dc lobe_left  max v(d) from=-0.6 to=0
meas dc lobe_right min v(d) from=0 to=0.6
let snm_left  = lobe_left / 1.41421356
let snm_right = -lobe_right / 1.41421356
let hold_snm_v = snm_left
if snm_right < snm_left
  let hold_snm_v = snm_right
end
let hold_snm_mv = hold_snm_v * 1000
print snm_left snm_right hold_snm_mv
.endc
