* ============================================================================
* mirror_stand_in.spice    ideal dt_mirror_unit for the mirror bench deck
* ============================================================================

* 50 uA at G = 0.7 V with D at G, in proportion to G, and mirror_lambda
* more per volt of D over G.  With mirror_broken = 1 the gate node has no
* operating point.

.subckt dt_mirror_unit d g vss
BD d vss I = (1 - mirror_broken) * 50u * v(g, vss) / 0.7 * (1 + mirror_lambda * v(d, g))
BG g vss I = mirror_broken * (v(g, vss) > 0.7 ? 100u : 0)
.ends
