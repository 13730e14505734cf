* ============================================================================
* mirror16_stand_in.spice    ideal dt_mirror_16 for the mirror16 bench deck
* ============================================================================

* OUT sinks 16 x 50 uA times mirror_gain, changed by the fraction
* mirror_step below mirror_knee.  IN sits at 0.75 V on 50 uA.  With
* mirror_broken = 1 IN has no operating point.

.subckt dt_mirror_16 out in vss
BOUT out vss I = 16 * 50u * mirror_gain * (v(out, vss) > mirror_knee ? 1 : 1 - mirror_step)
RIN  in  vss {mirror_broken ? 1e12 : 15k}
BIN  in  vss I = mirror_broken * (v(in, vss) > 0.7 ? 100u : 0)
.ends
