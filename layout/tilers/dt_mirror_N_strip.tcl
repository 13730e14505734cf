# ============================================================================
# dt_mirror_N_strip.tcl    every mirror size abutted, flipped row above
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here mirror_tiler.tcl]

# The rings of neighbours abut, and the flipped row meets the lower one ring
# to ring, so the pins of both rows face outwards.
proc mirror_ports {size} {
    return {OUT IN VSS}
}

# Magic goes on after a failed script, so errors leave with status 1
if {[catch {dt::tiler_strip mirror -arrange row -ports mirror_ports} result]} {
    puts stderr "dt_mirror_N_strip: $result"
    exit 1
}
puts $result
quit -noprompt
