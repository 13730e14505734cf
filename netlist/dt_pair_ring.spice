* ============================================================================
* dt_pair_ring.spice    combiner pair inside its guard ring
* ============================================================================

* The ring segments hold no device, and their tap joins VSS through the
* metal 1 around the pair.

.subckt dt_pair_ring DC DCB C CB TAIL VSS
Xpair DC DCB C CB TAIL VSS dt_pair
.ends dt_pair_ring
