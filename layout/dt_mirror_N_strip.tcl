# ============================================================================
# dt_mirror_N_strip.tcl    dt_mirror_1 to dt_mirror_16 abutted, flipped row above
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set root   [file dirname $here]
set strip  dt_mirror_N_strip
set sizes  {1 16}
set source [file join $root build mirrors]
set folder [file join $root build strips]

# Magic goes on after a failed script, so errors leave with status 1
proc fail {message} {
    puts stderr "dt_mirror_N_strip: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cells and their pins
# ----------------------------------------------------------------------------

# The lower row holds every size side by side, each ring abutting the
# next.  The upper row is the same row flipped upside down onto it, so the
# two rows meet ring to ring and the pins of both rows face outwards.
lassign $sizes low high
set cells {}
for {set size $low} {$size <= $high} {incr size} {
    set path [file join $source dt_mirror_$size.mag]
    if {![file isfile $path]} {
        fail "$path is missing, build it with layout/dt_mirror_N.tcl (MIRROR=$size) first"
    }
    set pins [dt::mag_pins $path]
    if {[dict keys $pins] ne {OUT IN VSS}} {
        fail "$path has pins {[dict keys $pins]}, expected {OUT IN VSS}"
    }
    lappend cells dt_mirror_$size $pins
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

cd $root
addpath [file join $root mag]
addpath $source
load $strip -silent
dt::clear
property generator layout/dt_mirror_N_strip.tcl

if {[catch {dt::flipped_rows [dict keys $cells]} result]} {
    fail $result
}
lassign $result height x origins
set placed {}
foreach {cell pins} $cells origin $origins {
    lappend placed $cell $origin $pins
}

# Pins: A on the lower row, B on the flipped row, one VSS
set index 0
set ports {}
foreach {cell x pins} $placed {
    set size [string range $cell [string length dt_mirror_] end]
    foreach row {A B} {
        foreach port {OUT IN} {
            lassign [dict get $pins $port] layer x0 y0 x1 y1
            if {$row eq "B"} {
                lassign [list [expr {2 * $height - $y1}] [expr {2 * $height - $y0}]] y0 y1
            }
            set class [expr {$port eq "OUT" ? "output" : "input"}]
            dt::pin $port$row$size $layer [incr index] $class signal \
                {*}[lmap value [list [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1] {expr {$value * 0.005}}]
            lappend ports $port$row$size
        }
    }
}
lassign [dict get [lindex $placed 2] VSS] layer x0 y0 x1 y1
dt::pin VSS $layer [incr index] inout ground \
    {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * 0.005}}]
lappend ports VSS

# ----------------------------------------------------------------------------
# Schematic for LVS
# ----------------------------------------------------------------------------

set lines [list \
    "* $strip: dt_mirror_$low to dt_mirror_$high abutted, the upper row flipped" \
    "* generator  layout/dt_mirror_N_strip.tcl" \
    "" \
    ".subckt $strip [join $ports]"]
foreach {cell x pins} $placed {
    set size [string range $cell [string length dt_mirror_] end]
    foreach row {A B} {
        lappend lines "X$row$size OUT$row$size IN$row$size VSS $cell"
    }
}
lappend lines ".ends $strip"

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

if {[catch {dt::save_views $strip $folder $lines} message]} {
    fail $message
}

puts [format "%s: %d cells a row, %.3f x %.3f um" $strip [expr {[llength $placed] / 3}] \
          [expr {$x * 0.005}] [expr {2 * $height * 0.005}]]
quit -noprompt
