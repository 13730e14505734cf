# ============================================================================
# dt_pair_strip.tcl    dt_pair abutment strip with its SPICE netlist
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root
set leaf dt_pair
set out  [file join $root build strips]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# N is the plain leaf, X mirrored left to right, V upside down.  The lower
# row holds every side-by-side pairing of N and X, and the upper row, one
# leaf height up, is the same row upside down.
#       row   level  flips
set placement {
        A     0      {N N X X N}
        B     1      {V V XV XV V}
}
set unit 0.005

# ----------------------------------------------------------------------------
# Leaf pins
# ----------------------------------------------------------------------------

# Read from the leaf's own file, in internal units
set pins [dt::mag_pins [file join $root mag $leaf.mag]]
set ports [dict keys $pins]
if {$ports ne {DC DCB C CB TAIL VSS}} {
    error "$leaf: pins are {$ports}, expected {DC DCB C CB TAIL VSS}"
}
cd $root
addpath mag
snap internal
load $leaf -silent
select top cell
lassign [box values] bx0 by0 bx1 by1
select clear
if {$bx0 != 0 || $by0 != 0} {
    error "$leaf: bounding box starts at $bx0 $by0, not at the origin"
}
set width  $bx1
set height $by1

# ----------------------------------------------------------------------------
# Strip
# ----------------------------------------------------------------------------

load dt_pair_strip -silent
dt::clear
property generator layout/leaves/dt_pair_strip.tcl

set instances {}
set index 0
foreach {row level flips} $placement {
    set column 0
    foreach flip $flips {
        set x [expr {$column * $width}]
        set y [expr {$level * $height}]
        box values $x $y $x $y
        getcell $leaf
        if {[string match *X* $flip]} { sideways }
        if {[string match *V* $flip]} { upsidedown }
        lappend instances $row$column $flip $x $y
        incr column
    }
}

# One label per leaf pin, VSS once.  A leaf's VSS frame joins every
# neighbour's, so the strip has a single VSS.
set order 0
set names {}
foreach {instance flip x y} $instances {
    foreach port $ports {
        if {$port eq "VSS"} {
            continue
        }
        lassign [dict get $pins $port] layer px0 py0 px1 py1
        if {[string match *X* $flip]} {
            lassign [list [expr {$width - $px1}] [expr {$width - $px0}]] px0 px1
        }
        if {[string match *V* $flip]} {
            lassign [list [expr {$height - $py1}] [expr {$height - $py0}]] py0 py1
        }
        box values [expr {$x + $px0}] [expr {$y + $py0}] [expr {$x + $px1}] [expr {$y + $py1}]
        label ${instance}_$port c $layer
        port make [incr order]
        lappend names ${instance}_$port
    }
}
lassign [dict get $pins VSS] layer px0 py0 px1 py1
box values $px0 $py0 $px1 $py1
label VSS c $layer
port make [incr order]
lappend names VSS

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

file mkdir $out
box values 0 0 0 0
dt::save_fixed dt_pair_strip [file join $out dt_pair_strip.mag]

set handle [open [file join $out dt_pair_strip.spice] w]
puts $handle "* dt_pair_strip: dt_pair abutted to itself in every flip of the combiner tiler"
puts $handle "* generator  layout/leaves/dt_pair_strip.tcl"
puts $handle ".subckt dt_pair_strip [join $names]"
foreach {instance flip x y} $instances {
    set nets [lmap port $ports {expr {$port eq "VSS" ? "VSS" : "${instance}_$port"}}]
    puts $handle "X$instance [join $nets] $leaf"
}
puts $handle ".ends dt_pair_strip"
close $handle

puts [format "dt_pair_strip: %d leaves, %.3f x %.3f um" [expr {[llength $instances] / 4}] \
          [expr {5 * $width * $unit}] [expr {2 * $height * $unit}]]
quit -noprompt
