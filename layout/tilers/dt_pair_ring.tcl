# ============================================================================
# dt_pair_ring.tcl    dt_pair inside its guard ring, writes mag/dt_pair_ring.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here ring_tiler.tcl]
set root $dt::root
set leaf dt_pair

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Every port leaves on metal 2 across the ring to its outer edge.  Pins on
# metal 1 are lifted by a via on the pin's centre.  The gate pins stop half
# a metal 2 space short of the top and bottom edges, so that a copy flipped
# onto either edge does not join its gate to this one.
#       port  side    width  class   use
set ports {
        DC    left    0.32   output  signal
        DCB   left    0.32   output  signal
        C     top     0.32   input   signal
        CB    bottom  0.32   input   signal
        TAIL  left    0.48   inout   signal
}

# Least clearance from the pair's outline to the ring (um).  The pair's
# own taps lie 0.14 um inside its long edges and must stay 0.27 um from
# the ring's tap.
set clearance 0.20
set pin_depth 0.32
set gate_inset 0.07

# ----------------------------------------------------------------------------
# Leaf outline and pins
# ----------------------------------------------------------------------------

set pins [dt::mag_pins_um [file join $root mag $leaf.mag]]
if {[dict keys $pins] ne {DC DCB C CB TAIL VSS}} {
    error "$leaf: pins are {[dict keys $pins]}, expected {DC DCB C CB TAIL VSS}"
}

cd [file join $root mag]
load $leaf -silent
select top cell
lassign [box values] bx0 by0 bx1 by1
select clear
if {$bx0 != 0 || $by0 != 0} {
    error "$leaf: bounding box starts at $bx0 $by0, not at the origin"
}
set pair_w [expr {$bx1 * 0.005}]
set pair_h [expr {$by1 * 0.005}]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The opening is the smallest on the segment grid that keeps the clearance,
# and the pair is centred in it.
set pitch   [dt::ring_pitch $root]
set columns [expr {int(ceil(($pair_w + 2 * $clearance) / $pitch - 1e-9))}]
set rows    [expr {int(ceil(($pair_h + 2 * $clearance) / $pitch - 1e-9))}]
set open_w  [expr {$columns * $pitch}]
set open_h  [expr {$rows * $pitch}]
set pair_x  [dt::snap [expr {$pitch + ($open_w - $pair_w) / 2}]]
set pair_y  [dt::snap [expr {$pitch + ($open_h - $pair_h) / 2}]]
set ring_w  [expr {$open_w + 2 * $pitch}]
set ring_h  [expr {$open_h + 2 * $pitch}]

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_pair_ring -silent
dt::clear
property generator layout/tilers/dt_pair_ring.tcl

# ----------------------------------------------------------------------------
# Ring and pair
# ----------------------------------------------------------------------------

dt::ring_place $pitch $pitch $columns $rows $pitch
box [dt::um $pair_x] [dt::um $pair_y] [dt::um $pair_x] [dt::um $pair_y]
getcell $leaf

# The gap between the pair's VSS frame and the ring is filled with metal 1,
# which joins the two and closes metal 1 spacing to the frame.
set in_x0 $pitch
set in_y0 $pitch
set in_x1 [expr {$pitch + $open_w}]
set in_y1 [expr {$pitch + $open_h}]
set px1   [expr {$pair_x + $pair_w}]
set py1   [expr {$pair_y + $pair_h}]
dt::rect metal1 $in_x0 $in_y0 $in_x1 $pair_y
dt::rect metal1 $in_x0 $py1 $in_x1 $in_y1
dt::rect metal1 $in_x0 $pair_y $pair_x $py1
dt::rect metal1 $px1 $pair_y $in_x1 $py1

# ----------------------------------------------------------------------------
# Port routes on metal 2
# ----------------------------------------------------------------------------

set index 0
foreach {port side width class use} $ports {
    lassign [dict get $pins $port] layer x0 y0 x1 y1
    set x0 [expr {$pair_x + $x0}]
    set x1 [expr {$pair_x + $x1}]
    set y0 [expr {$pair_y + $y0}]
    set y1 [expr {$pair_y + $y1}]
    set cx [dt::snap [expr {($x0 + $x1) / 2}]]
    set cy [dt::snap [expr {($y0 + $y1) / 2}]]
    set half [expr {$width / 2}]
    if {$layer eq "metal1"} {
        dt::via1 $cx $cy
    }
    switch $side {
        left {
            dt::rect metal2 0 [expr {$cy - $half}] $x1 [expr {$cy + $half}]
            set pin [list 0 [expr {$cy - $half}] $pin_depth [expr {$cy + $half}]]
        }
        top {
            set edge [expr {$ring_h - $gate_inset}]
            dt::rect metal2 [expr {$cx - $half}] [expr {$cy - $dt::via1_half}] [expr {$cx + $half}] $edge
            set pin [list [expr {$cx - $half}] [expr {$edge - $pin_depth}] [expr {$cx + $half}] $edge]
        }
        bottom {
            dt::rect metal2 [expr {$cx - $half}] $gate_inset [expr {$cx + $half}] [expr {$cy + $dt::via1_half}]
            set pin [list [expr {$cx - $half}] $gate_inset [expr {$cx + $half}] [expr {$gate_inset + $pin_depth}]]
        }
        default {
            error "dt_pair_ring: port $port has no side $side"
        }
    }
    dt::pin $port metal2 [incr index] $class $use {*}$pin
}
dt::pin VSS metal1 [incr index] inout ground 0 0 $pitch $pitch

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_pair_ring: %.3f x %.3f um, ring %d x %d segments, pair at %.3f %.3f" \
          $ring_w $ring_h [expr {$columns + 2}] [expr {$rows + 2}] $pair_x $pair_y]
box values 0 0 0 0
dt::save_fixed dt_pair_ring [file join $root mag dt_pair_ring.mag]
quit -noprompt
