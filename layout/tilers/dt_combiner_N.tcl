# ============================================================================
# dt_combiner_N.tcl    one combiner, from COMBINER="N ?FOLDER?"
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here combiner_tiler.tcl]

# Magic goes on after a failed script, so errors leave with status 1
if {![info exists env(COMBINER)] || [llength $env(COMBINER)] ni {1 2}} {
    puts stderr "dt_combiner_N: set COMBINER to \"N ?FOLDER?\" (pairs, one of DT_SIZES)"
    exit 1
}
if {[catch {dt::combiner {*}$env(COMBINER)} result]} {
    puts stderr $result
    exit 1
}
puts $result
quit -noprompt
