* ============================================================================
* dt_taps_7.spice    seven combiner pairs with their 1:16 tail mirrors
* ============================================================================

* Each tail is its own instance, so one tail can change alone.

.subckt dt_taps_7 OUTP OUTN C1 C2 C3 C4 C5 C6 C7 CB1 CB2 CB3 CB4 CB5 CB6 CB7
+ I1 I2 I3 I4 I5 I6 I7 VSS

* pairs, drains crossed on even pairs
Xcombiner OUTP OUTN C1 C2 C3 C4 C5 C6 C7 CB1 CB2 CB3 CB4 CB5 CB6 CB7
+ TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7 VSS dt_combiner_7

* tails
Xtail1 TAIL1 I1 VSS dt_mirror_16
Xtail2 TAIL2 I2 VSS dt_mirror_16
Xtail3 TAIL3 I3 VSS dt_mirror_16
Xtail4 TAIL4 I4 VSS dt_mirror_16
Xtail5 TAIL5 I5 VSS dt_mirror_16
Xtail6 TAIL6 I6 VSS dt_mirror_16
Xtail7 TAIL7 I7 VSS dt_mirror_16

.ends dt_taps_7
