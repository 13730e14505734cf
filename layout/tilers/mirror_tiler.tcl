# ============================================================================
# mirror_tiler.tcl    mirror-array tiler, dt_mirror_N in its guard ring
# ============================================================================

namespace eval dt {
    variable mirror_here [file dirname [file normalize [info script]]]
    variable mirror_leaf dt_mirror_unit
}
source [file join $dt::mirror_here ring_tiler.tcl]

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

namespace eval dt {
    # Units from the array outline to the inner edge of the ring.  The G
    # rail reaches the top edge and needs 0.14 um of metal 1 spacing.
    variable mirror_clearance 0.20

    # Beside the dummies the gap is wider.  A side gap of 0.325 um left the
    # p+ implant of the dummy's tap and of the ring 0.37 um apart (psdm.1).
    variable mirror_side      0.40

    # The dummies stand off the array, so that their G rails, tied to VSS,
    # keep metal 1 spacing from the common G rail.
    variable mirror_dummy_gap 0.20

    #        port   width  class   use
    variable mirror_ports {
             OUT    0.80   output  signal
             IN     0.48   input   signal
             VSS    0.80   inout   ground
    }
    variable mirror_bus       0.56
    variable mirror_bus_end   0.30
    variable mirror_bus_reach 1.20
    variable mirror_jumper    0.40
    variable mirror_strap     0.40
    variable mirror_pin_depth 0.32
}

# ----------------------------------------------------------------------------
# Arguments and leaf
# ----------------------------------------------------------------------------

proc dt::mirror_size {size} {
    return [tiler_size mirror $size "output units"]
}

# Pin rectangles of the unit in um, checked for the three ports
proc dt::mirror_unit_pins {root} {
    variable mirror_leaf
    set path [file join $root mag $mirror_leaf.mag]
    if {![file isfile $path]} {
        error "mirror: leaf $path is missing, build it with layout/leaves/$mirror_leaf.tcl first"
    }
    set pins [mag_pins_um $path]
    foreach name {D G VSS} {
        if {![dict exists $pins $name] || [lindex [dict get $pins $name] 0] ne "metal1"} {
            error "mirror: $path has no $name pin on metal1"
        }
    }
    return $pins
}

# ----------------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------------

# Draws dt_mirror_SIZE, SIZE output units and one reference unit between
# two dummies, inside a guard ring, and writes its .mag and .spice into
# folder (default build/mirrors).  Every argument and leaf is checked
# before anything is drawn or written.
proc dt::mirror {size {folder ""}} {
    variable mirror_here
    variable mirror_leaf
    variable mirror_clearance
    variable mirror_side
    variable mirror_dummy_gap
    variable mirror_ports
    variable mirror_bus
    variable mirror_bus_end
    variable mirror_bus_reach
    variable mirror_jumper
    variable mirror_strap
    variable mirror_pin_depth
    set root $dt::root
    if {$folder eq ""} {
        set folder [file join $root build mirrors]
    }
    set folder [file normalize $folder]
    set size  [mirror_size $size]
    set name  dt_mirror_$size
    set pins  [mirror_unit_pins $root]
    set pitch [ring_pitch $root]

    # Unit outline from the leaf itself
    cd $root
    addpath mag
    load $name -silent
    dt::clear
    if {[catch {outline $mirror_leaf} size_um]} {
        error "mirror: $size_um"
    }
    lassign $size_um unit_w unit_h

    # Slots along the row: dummy, outputs, reference, outputs, dummy.  The
    # reference sits in the middle so that a gradient along the row falls
    # on both sides of it.
    set reference [expr {$size / 2}]
    set active    [expr {$size + 1}]
    set row_w     [expr {($active + 2) * $unit_w + 2 * $mirror_dummy_gap}]

    # Floorplan
    set columns [expr {int(ceil(($row_w + 2 * $mirror_side) / $pitch - 1e-9))}]
    set rows    [expr {int(ceil(($unit_h + 2 * $mirror_clearance) / $pitch - 1e-9))}]
    set open_w  [expr {$columns * $pitch}]
    set open_h  [expr {$rows * $pitch}]
    set row_x   [snap [expr {$pitch + ($open_w - $row_w) / 2}]]
    set row_y   [snap [expr {$pitch + ($open_h - $unit_h) / 2}]]
    set ring_w  [expr {$open_w + 2 * $pitch}]
    set ring_h  [expr {$open_h + 2 * $pitch}]

    set slots [list [list dummy $row_x]]
    set x [expr {$row_x + $unit_w + $mirror_dummy_gap}]
    for {set k 0} {$k < $active} {incr k} {
        lappend slots [list [expr {$k == $reference ? "reference" : "output"}] $x]
        set x [expr {$x + $unit_w}]
    }
    lappend slots [list dummy [expr {$x + $mirror_dummy_gap}]]

    # Leaf geometry, placed
    lassign [dict get $pins D] - dx0 dy0 dx1 dy1
    lassign [dict get $pins G] - - gy0 - gy1
    lassign [dict get $pins VSS] - - sy0 - sy1
    set bar_y   [snap [expr {$row_y + ($dy0 + $dy1) / 2}]]
    set rail_y  [snap [expr {$row_y + ($gy0 + $gy1) / 2}]]
    set vss_y   [snap [expr {$row_y + ($sy0 + $sy1) / 2}]]
    set bar_top [expr {$row_y + $dy1}]
    set row_top [expr {$row_y + $unit_h}]
    set centre  [snap [expr {($dx0 + $dx1) / 2}]]

    # Draw
    property generator layout/tilers/mirror_tiler.tcl
    ring_place $pitch $pitch $columns $rows $pitch
    foreach slot $slots {
        lassign $slot role x
        box [um $x] [um $row_y] [um $x] [um $row_y]
        getcell $mirror_leaf
    }

    # Metal 1 joins the VSS rail to the ring below and beside the row, and
    # bridges the rail across the dummy gaps.
    set in_x1 [expr {$pitch + $open_w}]
    set row_x1 [expr {$row_x + $row_w}]
    rect metal1 $pitch $pitch $in_x1 $row_y
    rect metal1 $pitch $row_y $row_x $row_top
    rect metal1 $row_x1 $row_y $in_x1 $row_top
    set first [lindex $slots 1 1]
    set last  [expr {[lindex $slots end 1] - $mirror_dummy_gap}]
    rect metal1 [expr {$first - $mirror_dummy_gap}] $row_y $first [expr {$row_y + $sy1}]
    rect metal1 $last $row_y [expr {$last + $mirror_dummy_gap}] [expr {$row_y + $sy1}]

    # Straps: dummies on VSS from rail to rail, reference drain to G
    set half [expr {$mirror_strap / 2}]
    foreach slot $slots {
        lassign $slot role x
        set cx [expr {$x + $centre}]
        switch $role {
            dummy     { rect metal1 [expr {$cx - $half}] $row_y [expr {$cx + $half}] $row_top }
            reference { rect metal1 [expr {$cx - $half}] [expr {$row_y + $dy0}] [expr {$cx + $half}] [expr {$row_y + $gy0}] }
        }
    }

    # OUT bus on metal 2 over the drain bars, one run each side of the
    # reference, joined on metal 3 over it
    set outputs [lmap slot $slots {
        if {[lindex $slot 0] ne "output"} continue
        expr {[lindex $slot 1] + $centre}
    }]
    set left  [lrange $outputs 0 [expr {$reference - 1}]]
    set right [lrange $outputs $reference end]
    set ref_x [expr {[lindex $slots [expr {$reference + 1}] 1] + $centre}]
    set bus_half [expr {$mirror_bus / 2}]
    foreach x $outputs {
        via1 $x $bar_y
    }
    # The runs reach past their last via towards the reference, where the
    # via 2 of the jumper lands clear of the via 1.
    set reach $mirror_bus_reach
    foreach run [list $left $right] side {left right} {
        if {![llength $run]} continue
        set x0 [expr {[lindex $run 0] - $mirror_bus_end}]
        set x1 [expr {[lindex $run end] + $mirror_bus_end}]
        if {[llength $left]} {
            if {$side eq "left"} {
                set x1 [expr {[lindex $run end] + $reach}]
            } else {
                set x0 [expr {[lindex $run 0] - $reach}]
            }
        }
        rect metal2 $x0 [expr {$bar_y - $bus_half}] $x1 [expr {$bar_y + $bus_half}]
    }
    if {[llength $left]} {
        set jump0 [expr {[lindex $left end] + $reach - 0.20}]
        set jump1 [expr {[lindex $right 0] - $reach + 0.20}]
        via2 $jump0 $bar_y
        via2 $jump1 $bar_y
        set jump_half [expr {$mirror_jumper / 2}]
        rect metal3 $jump0 [expr {$bar_y - $jump_half}] $jump1 [expr {$bar_y + $jump_half}]
    }

    # Ports leave on metal 2 across the bottom of the ring, so that the
    # top edge stays free for a flipped copy abutted above
    set drops [dict create \
        OUT [list [lindex $right 0] $bar_y] \
        IN  [list $ref_x $rail_y] \
        VSS [list [expr {[lindex $slots 0 1] + $centre}] $vss_y]]
    set index 0
    foreach {port width class use} $mirror_ports {
        lassign [dict get $drops $port] cx cy
        set half [expr {$width / 2}]
        if {$port ne "OUT"} {
            via1 $cx $cy
        }
        rect metal2 [expr {$cx - $half}] 0 [expr {$cx + $half}] [expr {$cy + $dt::via1_half}]
        pin $port metal2 [incr index] $class $use \
            [expr {$cx - $half}] 0 [expr {$cx + $half}] $mirror_pin_depth
    }

    # Schematic, ports in pin order
    set lines [list \
        "* $name: 1:$size tail mirror, reference unit in the middle, a dummy at each end, in a guard ring" \
        "* generator  layout/tilers/mirror_tiler.tcl" \
        "" \
        ".subckt $name OUT IN VSS"]
    set count 0
    foreach slot $slots {
        switch [lindex $slot 0] {
            dummy     { lappend lines "Xdummy[incr dummies] VSS VSS VSS $mirror_leaf" }
            reference { lappend lines "Xref IN IN VSS $mirror_leaf" }
            output    { lappend lines "Xout[incr count] OUT IN VSS $mirror_leaf" }
        }
    }
    lappend lines ".ends $name"

    # Write
    if {[catch {dt::save_views $name $folder $lines} message]} {
        error "mirror: $message"
    }

    return [format "%s: %d + 1 units, ring %d x %d segments, outer %.3f x %.3f um, area %.2f um2" \
                $name $size [expr {$columns + 2}] [expr {$rows + 2}] $ring_w $ring_h \
                [expr {$ring_w * $ring_h}]]
}
