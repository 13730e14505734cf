* ============================================================================
* edge_stand_in.spice    ideal dt_edge and dt_edge_bar for the edge bench
* ============================================================================

* C is high and CB held at 0.49 V only while A is high and B low, each
* through 1 kohm into the bench load.  With edge_stuck = 1 C stays at 0 V.

.subckt dt_edge a b c vdd vss
BC cc 0 V = (1 - edge_stuck) * v(vdd) * (1 + tanh(20 * (v(a) - v(vdd) / 2))) * (1 - tanh(20 * (v(b) - v(vdd) / 2))) / 4
RC cc c 1k
.ends

.subckt dt_edge_bar a ab b cb vdd vss
BC cc 0 V = v(vdd) - (v(vdd) - 0.49) * (1 + tanh(20 * (v(a) - v(vdd) / 2))) * (1 - tanh(20 * (v(b) - v(vdd) / 2))) / 4
RC cc cb 1k
RA ab vss 1meg
.ends
