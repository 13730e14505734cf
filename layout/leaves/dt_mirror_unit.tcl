# ============================================================================
# dt_mirror_unit.tcl    tail mirror unit layout, writes mag/dt_mirror_unit.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root

# ----------------------------------------------------------------------------
# Device size (um)
# ----------------------------------------------------------------------------

set fingers 4
set w       1.65
set l       1.20

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

set edge        0.20
set tap_edge    0.30
set rail        0.48
set column      0.29
set comb        0.33
set comb_gap    0.25
set comb_top    0.15
set gate_rail   0.17
set drain_inset 0.20
set drain_bar   0.37

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

dt::require {$fingers % 2 == 0} "sources must end the row on both sides"

# Rows along y: VSS rail and tap, fingers, gate comb, G rail.  The cell's
# top edge is the middle of the G rail that a flipped copy above shares.
set ndiff_y0  0.80
set ndiff_y1  [expr {$ndiff_y0 + $w}]
set comb_y0   [expr {$ndiff_y1 + $comb_gap}]
set comb_y1   [expr {$comb_y0 + $comb}]
set gate_y    [expr {$comb_y0 + $comb / 2}]
set height    [expr {$comb_y1 + $comb_top}]
set drain_y0  [expr {$ndiff_y0 + $drain_inset}]
set drain_y1  [expr {$ndiff_y1 - $drain_inset}]
set bar_y0    [expr {($ndiff_y0 + $ndiff_y1 - $drain_bar) / 2}]
set bar_y1    [expr {$bar_y0 + $drain_bar}]

# Columns along x
set row_x0    $edge
set width     [expr {2 * $edge + [dt::finger_length $l $fingers $column]}]

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_mirror_unit -silent
dt::clear
property generator layout/leaves/dt_mirror_unit.tcl

# ----------------------------------------------------------------------------
# VSS rail and substrate tap
# ----------------------------------------------------------------------------

dt::rect metal1 0 0 $width $rail
set tap [dt::tap_column psd psc $tap_edge 0.13 [expr {$width - $tap_edge}] 0.47]
dt::rect mcon {*}$tap
set tap_li_y [lindex $tap 1]

# ----------------------------------------------------------------------------
# Fingers: VSS | D | VSS | D | VSS
# ----------------------------------------------------------------------------

set columns [dt::finger_row v nfetlvt ndiff ndc $row_x0 $ndiff_y0 $w $l $fingers $column]
set gates  [dt::finger_gates $row_x0 $l $fingers $column]

set drains {}
set index 0
foreach x $columns {
    if {$index % 2 == 0} {
        dt::rect locali [expr {$x - $dt::contact_half}] $tap_li_y [expr {$x + $dt::contact_half}] $ndiff_y0
    } else {
        dt::mcon_bar [expr {$x - $dt::contact_half}] $drain_y0 [expr {$x + $dt::contact_half}] $drain_y1
        lappend drains $x
    }
    incr index
}

# Drains joined in metal 1 over the middle source column
set bar_x0 [expr {[lindex $drains 0] - $dt::m1_contact_side}]
set bar_x1 [expr {[lindex $drains end] + $dt::m1_contact_side}]
dt::rect metal1 $bar_x0 $bar_y0 $bar_x1 $bar_y1

# ----------------------------------------------------------------------------
# Gate comb and G rail
# ----------------------------------------------------------------------------

foreach gate $gates {
    lassign $gate g0 g1
    dt::rect poly $g0 $ndiff_y1 $g1 $comb_y0
    dt::poly_m1 [dt::snap [expr {($g0 + $g1) / 2}]] $gate_y
}
dt::rect poly [lindex $gates 0 0] $comb_y0 [lindex $gates end 1] $comb_y1
dt::rect metal1 0 [expr {$gate_y - $gate_rail}] $width $height

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

dt::pin D   metal1 1 output signal $bar_x0 $bar_y0 $bar_x1 $bar_y1
dt::pin G   metal1 2 input  signal 0 [expr {$gate_y - $gate_rail}] $edge $height
dt::pin VSS metal1 3 inout  ground 0 0 $edge $rail

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_mirror_unit: %.3f x %.3f um, drain bar %.3f to %.3f" \
          $width $height $bar_y0 $bar_y1]
box values 0 0 0 0
dt::save_fixed dt_mirror_unit [file join $root mag dt_mirror_unit.mag]
quit -noprompt
