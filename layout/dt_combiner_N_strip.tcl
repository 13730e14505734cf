# ============================================================================
# dt_combiner_N_strip.tcl    dt_combiner_1 to dt_combiner_16 abutted, flipped row above
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here combiner_tiler.tcl]
set root   [file dirname $here]
set strip  dt_combiner_N_strip
set sizes  {1 16}
set source [file join $root build combiners]
set folder [file join $root build strips]

# Magic goes on after a failed script, so errors leave with status 1
proc fail {message} {
    puts stderr "dt_combiner_N_strip: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cells and their pins
# ----------------------------------------------------------------------------

# The lower row holds every size side by side, each ring abutting the
# next.  The upper row is the same row flipped upside down onto it, so the
# two rows meet ring to ring.  Every wire of a combiner stops short of its
# edges, so only the rings join across an abutment.
lassign $sizes low high
set cells {}
for {set size $low} {$size <= $high} {incr size} {
    set path [file join $source dt_combiner_$size.mag]
    if {![file isfile $path]} {
        fail "$path is missing, build it with layout/dt_combiner_N.tcl (COMBINER=$size) first"
    }
    set pins [dt::mag_pins $path]
    set expected [dt::combiner_ports $size]
    if {[dict keys $pins] ne $expected} {
        fail "$path has pins {[dict keys $pins]}, expected {$expected}"
    }
    lappend cells dt_combiner_$size $pins
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

cd $root
addpath [file join $root mag]
addpath $source
load $strip -silent
dt::clear
property generator layout/dt_combiner_N_strip.tcl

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
    set size [string range $cell [string length dt_combiner_] end]
    foreach row {A B} {
        foreach port [lrange [dt::combiner_ports $size] 0 end-1] {
            lassign [dict get $pins $port] layer x0 y0 x1 y1
            if {$row eq "B"} {
                lassign [list [expr {2 * $height - $y1}] [expr {2 * $height - $y0}]] y0 y1
            }
            set class [expr {[string match OUT* $port] ? "output" : "input"}]
            dt::pin $row${size}_$port $layer [incr index] $class signal \
                {*}[lmap value [list [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1] {expr {$value * 0.005}}]
            lappend ports $row${size}_$port
        }
    }
}
lassign [dict get [lindex $placed 2] VSS] layer x0 y0 x1 y1
dt::rect $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * 0.005}}]
dt::pin VSS $layer [incr index] inout ground \
    {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * 0.005}}]
lappend ports VSS

# ----------------------------------------------------------------------------
# Schematic for LVS
# ----------------------------------------------------------------------------

set lines [list \
    "* $strip: dt_combiner_$low to dt_combiner_$high abutted, the upper row flipped" \
    "* generator  layout/dt_combiner_N_strip.tcl" \
    "" \
    ".subckt $strip [join $ports]"]
foreach {cell x pins} $placed {
    set size [string range $cell [string length dt_combiner_] end]
    foreach row {A B} {
        set nets [lmap port [lrange [dt::combiner_ports $size] 0 end-1] {string cat $row$size _ $port}]
        lappend lines "X$row$size [join $nets] VSS $cell"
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
