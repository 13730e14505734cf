# ============================================================================
# dt_edge_bar_strip.tcl    complement edge gate abutment strip
# ============================================================================

set leaf    dt_edge_bar
set signals {A AB B CB}
source [file join [file dirname [file normalize [info script]]] dt_edge_strip.tcl]
