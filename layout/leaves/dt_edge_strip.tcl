# ============================================================================
# dt_edge_strip.tcl    edge gate abutment strip, writes build/strips
# ============================================================================

# dt_edge_bar_strip.tcl sets leaf and signals and sources this file.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root   $dt::root
set folder [file join $root build strips]
if {![info exists leaf]} {
    set leaf    dt_edge
    set signals {A B C}
}
set strip  ${leaf}_strip
set script layout/leaves/$strip.tcl

# ----------------------------------------------------------------------------
# Placements
# ----------------------------------------------------------------------------

# Seven gates abut side by side, one a tap, and the upper row is the same
# row flipped upside down onto the shared VDD rail, overlapping it by the
# rail width as the rows of the synthesizer will.
#       row  orient  count
set rows {
        L    N       7
        U    V       7
}
set rail 0.48

# ----------------------------------------------------------------------------
# Leaf outline and ports
# ----------------------------------------------------------------------------

proc leaf_labels {path names} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach {line layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set found $name [list $layer $x0 $y0 $x1 $y1]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no $name label"
        }
    }
    return $found
}

# Label rectangle of the leaf in um, placed at x y, flipped in y for V
proc placed {rect orient x y height} {
    lassign $rect layer x0 y0 x1 y1
    foreach name {x0 y0 x1 y1} {
        set $name [expr {[set $name] * 0.005}]
    }
    if {$orient eq "V"} {
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
    }
    return [list $layer [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

set leaf_path [file join $root mag $leaf.mag]
if {![file exists $leaf_path]} {
    error "$leaf_path is missing, build it with layout/leaves/$leaf.tcl first"
}
set labels [leaf_labels $leaf_path [concat $signals VDD VSS]]

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Work from mag/, so that the use lines carry no path from the caller's folder
cd [file join $root mag]
load $strip -silent
dt::clear
property generator $script

box values 0 0 0 0
getcell $leaf
lassign [box values] bx0 by0 bx1 by1
delete
set width  [expr {($bx1 - $bx0) * 0.005}]
set height [expr {($by1 - $by0) * 0.005}]
set pitch_y [expr {$height - $rail}]

set pins {}
set instances {}
set row_index 0
foreach {row orient count} $rows {
    set y [expr {$row_index * $pitch_y}]
    for {set index 1} {$index <= $count} {incr index} {
        set x [expr {($index - 1) * $width}]
        box values 0 0 0 0
        box position [dt::um $x] [dt::um $y]
        getcell $leaf
        if {$orient eq "V"} {
            upsidedown
        }
        set nets {}
        foreach name [concat $signals VDD VSS] {
            if {$name in {VDD VSS}} {
                lappend nets $name
                continue
            }
            set net $row${index}_$name
            lappend nets $net
            lappend pins $net [placed [dict get $labels $name] $orient $x $y $height]
        }
        lappend instances X$row$index $nets
    }
    incr row_index
}

# Supply labels on the rails of the first cell: VDD is shared, and each row
# has its own VSS rail, joined through the substrate
lappend pins VDD [placed [dict get $labels VDD] N 0 0 $height]
lappend pins VSS [placed [dict get $labels VSS] N 0 0 $height]
lappend pins VSS [placed [dict get $labels VSS] V 0 $pitch_y $height]

set port 0
foreach {net rect} $pins {
    lassign $rect layer x0 y0 x1 y1
    box [dt::um $x0] [dt::um $y0] [dt::um $x1] [dt::um $y1]
    label $net c $layer
    port make [incr port]
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

file mkdir $folder
box values 0 0 0 0
dt::save_fixed $strip [file join $folder $strip.mag]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set ports {}
foreach {net rect} $pins {
    if {$net ni $ports} {
        lappend ports $net
    }
}
set rule [string repeat = 76]
set lines [list "* $rule" "* $strip.spice    $leaf abutment strip for LVS" "* $rule" \
    "* generator  $script" "" ".include [file join $root netlist $leaf.spice]" "" \
    ".subckt $strip $ports"]
foreach {name nets} $instances {
    lappend lines "$name $nets $leaf"
}
lappend lines ".ends $strip"
set handle [open [file join $folder $strip.spice] w]
puts $handle [join $lines \n]
close $handle

puts [format "%s: %d cells, %.3f x %.3f um" $strip [expr {[llength $instances] / 2}] \
          [expr {7 * $width}] [expr {$height + $pitch_y}]]
quit -noprompt
