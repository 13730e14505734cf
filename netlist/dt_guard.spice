* ============================================================================
* dt_guard.spice    guard-ring segment, p+ substrate tap on VSS
* ============================================================================

* The segment holds no device.  Its tap extracts as a wire to the substrate,
* which is VSS.

.subckt dt_guard VSS
.ends dt_guard
