* ============================================================================
* dt_cap.spice    one MIM capacitor unit, 10 x 10 um
* ============================================================================

.subckt dt_cap TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dt_cap
