* ============================================================================
* restore_stand_in.spice    ideal dt_restore for the restore bench deck
* ============================================================================

* T and TB swing rail to rail as the tap difference, filtered through
* restore_rc, crosses zero.  With restore_stuck = 1 both hold at 0.4 VDD.

.subckt dt_restore inp inn t tb vbn vdd vss
BX  x  0 V = v(inp) - v(inn)
RX  x  xf 1k
CX  xf 0 {restore_rc / 1k}
BT  t  0 V = restore_stuck ? 0.4 * v(vdd) : v(vdd) / 2 * (1 + tanh(100 * v(xf)))
BTB tb 0 V = restore_stuck ? 0.4 * v(vdd) : v(vdd) / 2 * (1 - tanh(100 * v(xf)))
RB  vbn vss 1meg
.ends
