# ============================================================================
# dt_guard_ring.tcl    one guard ring, from RING="NAME WIDTH HEIGHT ?FOLDER?"
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here ring_tiler.tcl]

# Magic goes on after a failed script, so errors leave with status 1
if {![info exists env(RING)] || [llength $env(RING)] ni {3 4}} {
    puts stderr "dt_guard_ring: set RING to \"NAME WIDTH HEIGHT ?FOLDER?\" (opening in um)"
    exit 1
}
if {[catch {dt::ring {*}$env(RING)} result]} {
    puts stderr $result
    exit 1
}
puts $result
quit -noprompt
