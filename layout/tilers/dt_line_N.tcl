# ============================================================================
# dt_line_N.tcl    one delay line, from LINE="STAGES ?FOLDER?"
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here line_tiler.tcl]

# Magic goes on after a failed script, so errors leave with status 1
if {![info exists env(LINE)] || [llength $env(LINE)] ni {1 2}} {
    puts stderr "dt_line_N: set LINE to \"STAGES ?FOLDER?\" (stages, one of DT_SIZES)"
    exit 1
}
if {[catch {dt::line {*}$env(LINE)} result]} {
    puts stderr $result
    exit 1
}
puts $result
quit -noprompt
