* ============================================================================
* combiner_stand_in.spice    ideal dt_taps_7 for the combiner bench deck
* ============================================================================

* Each tap input sits at 0.7 V and its current, 16 times over, is drawn
* from OUTN while C(n) is above CB(n) and from OUTP otherwise.  With
* taps_broken = 1 no operating point exists; with taps_broken = 2 none
* exists once C4 is above CB4.

.subckt dt_taps_7 outp outn c1 c2 c3 c4 c5 c6 c7 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ i1 i2 i3 i4 i5 i6 i7 vss
VS1 i1 vss 0.7
VS2 i2 vss 0.7
VS3 i3 vss 0.7
VS4 i4 vss 0.7
VS5 i5 vss 0.7
VS6 i6 vss 0.7
VS7 i7 vss 0.7
BN1 outn vss I = 16 * i(VS1) * 0.5 * (1 + tanh(50 * v(c1, cb1)))
BP1 outp vss I = 16 * i(VS1) * 0.5 * (1 - tanh(50 * v(c1, cb1)))
BN2 outn vss I = 16 * i(VS2) * 0.5 * (1 + tanh(50 * v(c2, cb2)))
BP2 outp vss I = 16 * i(VS2) * 0.5 * (1 - tanh(50 * v(c2, cb2)))
BN3 outn vss I = 16 * i(VS3) * 0.5 * (1 + tanh(50 * v(c3, cb3)))
BP3 outp vss I = 16 * i(VS3) * 0.5 * (1 - tanh(50 * v(c3, cb3)))
BN4 outn vss I = 16 * i(VS4) * 0.5 * (1 + tanh(50 * v(c4, cb4)))
BP4 outp vss I = 16 * i(VS4) * 0.5 * (1 - tanh(50 * v(c4, cb4)))
BN5 outn vss I = 16 * i(VS5) * 0.5 * (1 + tanh(50 * v(c5, cb5)))
BP5 outp vss I = 16 * i(VS5) * 0.5 * (1 - tanh(50 * v(c5, cb5)))
BN6 outn vss I = 16 * i(VS6) * 0.5 * (1 + tanh(50 * v(c6, cb6)))
BP6 outp vss I = 16 * i(VS6) * 0.5 * (1 - tanh(50 * v(c6, cb6)))
BN7 outn vss I = 16 * i(VS7) * 0.5 * (1 + tanh(50 * v(c7, cb7)))
BP7 outp vss I = 16 * i(VS7) * 0.5 * (1 - tanh(50 * v(c7, cb7)))

* No operating point
BI vss fail I = 50u * ((taps_broken == 1) + (taps_broken == 2) * (v(c4, cb4) > 0 ? 1 : 0))
BF fail vss I = v(fail, vss) > 0.7 ? 100u : 0
RF fail vss 1g
.ends
