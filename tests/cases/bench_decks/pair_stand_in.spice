* ============================================================================
* pair_stand_in.spice    ideal dt_pair for the pair bench deck
* ============================================================================

* The 0.8 mA tail splits evenly when C - CB equals pair_offset

.subckt dt_pair dc dcb c cb tail vss
BD  dc  tail I = 0.4m * (1 + tanh((v(c, cb) - pair_offset) / 0.05))
BDB dcb tail I = 0.4m * (1 - tanh((v(c, cb) - pair_offset) / 0.05))
RS  tail vss 1meg
.ends
