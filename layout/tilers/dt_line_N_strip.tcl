# ============================================================================
# dt_line_N_strip.tcl    every line size stacked, mirrored copy above
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here line_tiler.tcl]

# The lines are stacked, not placed side by side: the tracks that join
# stages would join the dummy output of one line to the input of the next.
# Rows alternate in flip so that neighbours share VDD or VSS.

# Magic goes on after a failed script, so errors leave with status 1
proc fail {message} {
    puts stderr "dt_line_N_strip: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# VSS seams
# ----------------------------------------------------------------------------

# The VSS tap of dt_mcml stops 0.13 um inside its lower edge, so two rows
# abutted on VSS leave 0.26 um between taps against the 0.27 um spacing
# rule (difftap.3).  The gap is filled with tap over every stage that both
# rows hold, which joins the two taps into one.
if {[catch {dt::line_leaf_pins $dt::root} leaf_pins]} {
    fail $leaf_pins
}
set handle [open [file join $dt::root mag $dt::line_leaf.mag] r]
set leaf_text [read $handle]
close $handle
if {![regexp {<< psubdiff >>\n((?:rect [^\n]*\n)+)} $leaf_text -> block]} {
    fail "mag/$dt::line_leaf.mag has no VSS tap (psubdiff)"
}
set corners [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $block]
set tap_x0 [tcl::mathfunc::min {*}[lmap {- x0 y0 x1 y1} $corners {set x0}]]
set tap_y0 [tcl::mathfunc::min {*}[lmap {- x0 y0 x1 y1} $corners {set y0}]]
set tap_x1 [tcl::mathfunc::max {*}[lmap {- x0 y0 x1 y1} $corners {set x1}]]
set pitch  [lindex [dict get $leaf_pins OUTP] 3]

proc seam_taps {seam below above} {
    global tap_x0 tap_y0 tap_x1 pitch
    for {set k 0} {$k <= min($below, $above)} {incr k} {
        dt::rect psubdiff [dt::line_units [expr {$k * $pitch + $tap_x0}]] \
            [dt::line_units [expr {$seam - $tap_y0}]] \
            [dt::line_units [expr {$k * $pitch + $tap_x1}]] \
            [dt::line_units [expr {$seam + $tap_y0}]]
    }
}

# ----------------------------------------------------------------------------
# Strip
# ----------------------------------------------------------------------------

# Rows 2p and 2p + 1 share an n-well and a VDD rail.  The VSS rails meet
# only through the substrate, which LVS does not accept as a join, so each
# rail carries a VSS pin.
if {[catch {dt::tiler_strip line -arrange stack -paired VDD -ports dt::line_ports -seam seam_taps} result]} {
    fail $result
}
puts $result
quit -noprompt
