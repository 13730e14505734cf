# ============================================================================
# ring.tcl    guard-ring tiler, closed rings of dt_guard
# ============================================================================

namespace eval dt {
    variable ring_here [file dirname [file normalize [info script]]]
    variable ring_leaf dt_guard
}
source [file join $dt::ring_here .. lib.tcl]

# ----------------------------------------------------------------------------
# Leaf
# ----------------------------------------------------------------------------

# Pitch of the segment in um, read from the VSS label of the leaf's own
# file.  The label covers the whole square, which must start at the origin.
proc dt::ring_pitch {root} {
    variable ring_leaf
    set path [file join $root mag $ring_leaf.mag]
    if {![file isfile $path]} {
        error "ring: leaf $path is missing, build it with layout/leaves/$ring_leaf.tcl first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^rlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ VSS$} $text -> x0 y0 x1 y1]} {
        error "ring: $path has no VSS label on metal1"
    }
    if {$x0 != 0 || $y0 != 0 || $x1 != $y1 || $x1 <= 0} {
        error "ring: $path is not a square segment at the origin ($x0 $y0 $x1 $y1)"
    }
    return [expr {$x1 * 0.005}]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc dt::ring_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "ring: cell name \"$name\" must be a letter followed by letters, digits or underscores"
    }
}

# Segments along one side of the opening, from a size in um
proc dt::ring_count {what value pitch} {
    if {![string is double -strict $value]} {
        error "ring: $what \"$value\" is not a number"
    }
    if {$value <= 0} {
        error "ring: $what $value um must be above zero"
    }
    set count [expr {round($value / $pitch)}]
    if {abs($value - $count * $pitch) > 1e-6} {
        error [format "ring: %s %s um is off the %.3f um segment grid (nearest %.3f um)" \
                   $what $value $pitch [expr {max($count, 1) * $pitch}]]
    }
    return $count
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Places the ring in the edit cell around an opening of columns by rows
# segments whose lower left corner is x0 y0 (um).  The leaf must be on the
# search path.  Returns the outer rectangle in um.
proc dt::ring_place {x0 y0 columns rows pitch} {
    variable ring_leaf
    set positions {}
    for {set i -1} {$i <= $columns} {incr i} {
        lappend positions [list $i -1] [list $i $rows]
    }
    for {set j 0} {$j < $rows} {incr j} {
        lappend positions [list -1 $j] [list $columns $j]
    }
    foreach position $positions {
        lassign $position i j
        set x [expr {$x0 + $i * $pitch}]
        set y [expr {$y0 + $j * $pitch}]
        box [dt::um $x] [dt::um $y] [dt::um $x] [dt::um $y]
        getcell $ring_leaf
    }
    return [list [expr {$x0 - $pitch}] [expr {$y0 - $pitch}] \
                 [expr {$x0 + ($columns + 1) * $pitch}] [expr {$y0 + ($rows + 1) * $pitch}]]
}

# ----------------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------------

# Draws a ring around an opening of width by height um and writes
# NAME.mag and NAME.spice into folder (default build/rings).  Every
# argument is checked before anything is drawn or written.
proc dt::ring {name width height {folder ""}} {
    variable ring_here
    variable ring_leaf
    set root $dt::root
    if {$folder eq ""} {
        set folder [file join $root build rings]
    }
    ring_name $name
    if {$name eq $ring_leaf} {
        error "ring: cell name $name is the leaf's own"
    }
    set pitch   [ring_pitch $root]
    set columns [ring_count width $width $pitch]
    set rows    [ring_count height $height $pitch]

    # Draw
    cd $root
    addpath mag
    load $name -silent
    dt::clear
    property generator layout/tilers/ring_tiler.tcl
    set outer [ring_place $pitch $pitch $columns $rows $pitch]
    dt::pin VSS metal1 1 inout ground 0 0 $pitch $pitch

    # Write
    set lines [list "* $name: guard ring of dt_guard around a $width x $height um opening" \
                    "* generator  layout/tilers/ring_tiler.tcl" ".subckt $name VSS"]
    for {set k 0} {$k < 2 * ($columns + $rows) + 4} {incr k} {
        lappend lines "Xg$k VSS $ring_leaf"
    }
    lappend lines ".ends $name"
    if {[catch {dt::save_views $name $folder $lines} message]} {
        error "ring: $message"
    }

    lassign $outer ox0 oy0 ox1 oy1
    return [format "%s: %d x %d segments, outer %.3f x %.3f um" $name \
                [expr {$columns + 2}] [expr {$rows + 2}] [expr {$ox1 - $ox0}] [expr {$oy1 - $oy0}]]
}
