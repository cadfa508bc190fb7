* ============================================================================
* step_latch.spice  stand-in cell with known butterfly, for tests
* ============================================================================
* Two steep inverters with trips set by parameters. With trips t1 (Q from QB)
* and t2 (QB from Q) the lobes are min(t2, vdd - t1) and min(vdd - t2, t1).

.param trip_q=0.3 trip_qb=0.45 gain=400

.subckt dabram_bitcell WBL WBLB RBL WWL RWL VVDD VDD VSS
BQ  VSS Q  i = v(VDD) / 2 * (1 - tanh(gain * (v(QB) - trip_q))) / 1k
RQ  Q  VSS 1k
BQB VSS QB i = v(VDD) / 2 * (1 - tanh(gain * (v(Q) - trip_qb))) / 1k
RQB QB VSS 1k
.ends dabram_bitcell
