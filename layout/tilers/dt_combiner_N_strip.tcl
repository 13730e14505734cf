# ============================================================================
# dt_combiner_N_strip.tcl    every combiner size abutted, flipped row above
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here combiner_tiler.tcl]

# Every wire of a combiner stops short of its edges, so only the rings join
# across an abutment.  Magic goes on after a failed script, so errors leave
# with status 1.
if {[catch {dt::tiler_strip combiner -arrange row -ports dt::combiner_ports} result]} {
    puts stderr "dt_combiner_N_strip: $result"
    exit 1
}
puts $result
quit -noprompt
