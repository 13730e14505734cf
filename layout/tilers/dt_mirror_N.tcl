# ============================================================================
# dt_mirror_N.tcl    one mirror array, from MIRROR="N ?FOLDER?"
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here mirror_tiler.tcl]

# Magic goes on after a failed script, so errors leave with status 1
if {![info exists env(MIRROR)] || [llength $env(MIRROR)] ni {1 2}} {
    puts stderr "dt_mirror_N: set MIRROR to \"N ?FOLDER?\" (output units, one of DT_SIZES)"
    exit 1
}
if {[catch {dt::mirror {*}$env(MIRROR)} result]} {
    puts stderr $result
    exit 1
}
puts $result
quit -noprompt
