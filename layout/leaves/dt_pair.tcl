# ============================================================================
# dt_pair.tcl    combiner NMOS pair layout, writes mag/dt_pair.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

# Side A has its gates on C and drains on DC, side B on CB and DCB.  Each
# list is one diffusion, and the diffusions run along x between the two
# dummies.  A single ABBAABBA diffusion would end on two DC columns and give
# DC 1.5 times the drain junction of DCB, so it is split into ABBA and BAAB.
set finger_w    4.00
set finger_l    0.15
set rows        {{A B B A} {B A A B}}

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

set edge        0.30
set rail        0.48
set column      0.29
set comb        0.33
set comb_space  0.21
set diff_space  0.27
set bar_inset   0.20
set track       0.32
set tail_track  0.48
set track_step  1.26
set neutral_gap 0.20
set gate_extend $dt::gate_extend

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set order [concat {*}$rows]
dt::require {[llength [lsearch -all $order A]] == [llength [lsearch -all $order B]]} \
    "both sides need the same finger count"
foreach side $order {
    dt::require {$side in {A B}} "finger side $side is neither A nor B"
}

# Odd columns sit between fingers of both sides and carry the tail.  Even
# columns are drains, each shared by fingers of one side only.
set drain(A) DC
set drain(B) DCB
set row_nets {}
foreach row $rows {
    set fingers [llength $row]
    set nets {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set left  [expr {$i > 0 ? [lindex $row [expr {$i - 1}]] : ""}]
        set right [expr {$i < $fingers ? [lindex $row $i] : ""}]
        if {$i % 2 == 1} {
            dt::require {$left ne $right} "column $i joins two fingers of side $left"
            lappend nets TAIL
        } else {
            dt::require {$left eq "" || $right eq "" || $left eq $right} \
                "drain column $i is shared by both sides"
            lappend nets $drain([expr {$left eq "" ? $right : $left}])
        }
    }
    lappend row_nets $nets
}
set column_nets [concat {*}$row_nets]
foreach net {DC DCB} {
    set count($net) [llength [lsearch -all $column_nets $net]]
}
dt::require {$count(DC) == $count(DCB)} "DC has $count(DC) drain columns and DCB $count(DCB)"

# Levels along y, bottom to top
set comb_lo_y0  0.69
set comb_lo_y1  [expr {$comb_lo_y0 + $comb}]
set comb_lo_y   [expr {$comb_lo_y0 + $comb / 2}]
set diff_y0     [expr {$comb_lo_y1 + $comb_space + $gate_extend}]
set diff_y1     [expr {$diff_y0 + $finger_w}]
set comb_hi_y0  [expr {$diff_y1 + $gate_extend + $comb_space}]
set comb_hi_y1  [expr {$comb_hi_y0 + $comb}]
set comb_hi_y   [expr {$comb_hi_y0 + $comb / 2}]
set height      [expr {$comb_hi_y1 + $comb_lo_y0}]

# DC and DCB tracks lie symmetric about the tail track
set track_y(TAIL) [expr {($diff_y0 + $diff_y1) / 2}]
set track_y(DC)   [expr {$track_y(TAIL) - $track_step}]
set track_y(DCB)  [expr {$track_y(TAIL) + $track_step}]
set track_w(TAIL) $tail_track
set track_w(DC)   $track
set track_w(DCB)  $track
set bar_y0 [expr {$diff_y0 + $bar_inset}]
set bar_y1 [expr {$diff_y1 - $bar_inset}]
foreach net {DC DCB} {
    dt::require {$track_y($net) - $dt::via1_reach >= $bar_y0 - 0.06 && $track_y($net) + $dt::via1_reach <= $bar_y1 + 0.06} \
        "$net track leaves the drain straps"
}

# Columns along x, left to right: neutraliser, dummy, rows, dummy,
# neutraliser.  The neutralisers stand off the edge straps, because their
# columns carry metal 1 bars.
set dummy_len   [dt::finger_length $finger_l 1 $column]
set neutral_x0(left) [expr {$edge + $neutral_gap}]
set dummy_x0(left) [expr {$neutral_x0(left) + $dummy_len + $diff_space}]
set row_x0      {}
set x [expr {$dummy_x0(left) + $dummy_len + $diff_space}]
foreach row $rows {
    lappend row_x0 $x
    set x [expr {$x + [dt::finger_length $finger_l [llength $row] $column] + $diff_space}]
}
set dummy_x0(right) $x
set neutral_x0(right) [expr {$x + $dummy_len + $diff_space}]
set width       [expr {$neutral_x0(right) + $dummy_len + $neutral_gap + $edge}]

# Centroids of the gate centres along x
set centroid(A) 0.0
set centroid(B) 0.0
foreach row $rows x0 $row_x0 {
    foreach side $row gate [dt::finger_gates $x0 $finger_l [llength $row] $column] {
        set centroid($side) [expr {$centroid($side) + [lindex $gate 0]}]
    }
}
dt::require {abs($centroid(A) - $centroid(B)) < 1e-6} "finger order is not common-centroid"

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_pair -silent
dt::clear
property generator layout/leaves/dt_pair.tcl

# ----------------------------------------------------------------------------
# VSS frame and substrate taps
# ----------------------------------------------------------------------------

# Rails on both long edges and straps on both short edges, so that every
# neighbour in any flip meets VSS on metal 1.
dt::rect metal1 0 0 $width $rail
dt::rect metal1 0 [expr {$height - $rail}] $width $height
dt::rect metal1 0 0 $edge $height
dt::rect metal1 [expr {$width - $edge}] 0 $width $height

# Taps are inset by more than half the tap spacing, because a flipped copy
# can abut on either long edge.
set tap [dt::tap_column psd psc $edge 0.14 [expr {$width - $edge}] 0.47]
dt::rect mcon {*}$tap
set tap_li_y [lindex $tap 1]
set tap [dt::tap_column psd psc $edge [expr {$height - 0.47}] [expr {$width - $edge}] [expr {$height - 0.14}]]
dt::rect mcon {*}$tap

# ----------------------------------------------------------------------------
# Dummies with gate, source and drain on VSS
# ----------------------------------------------------------------------------

foreach end {left right} {
    set x0 $dummy_x0($end)
    set columns [dt::finger_row v nfetlvt ndiff ndc $x0 $diff_y0 $finger_w $finger_l 1 $column]
    lassign [lindex [dt::finger_gates $x0 $finger_l 1 $column] 0] g0 g1
    dt::rect poly $g0 $comb_lo_y1 $g1 $diff_y0
    dt::poly_contact [dt::snap [expr {($g0 + $g1) / 2}]] $comb_lo_y
    dt::rect locali [expr {[lindex $columns 0] - $dt::contact_half}] $tap_li_y \
                    [expr {[lindex $columns end] + $dt::contact_half}] $diff_y0
}

# ----------------------------------------------------------------------------
# Pair fingers
# ----------------------------------------------------------------------------

set columns {}
set gates  {}
foreach row $rows x0 $row_x0 {
    set fingers [llength $row]
    lappend columns {*}[dt::finger_row v nfetlvt ndiff ndc $x0 $diff_y0 $finger_w $finger_l $fingers $column]
    lappend gates  {*}[dt::finger_gates $x0 $finger_l $fingers $column]
}

# Gate combs, C above and CB below
set comb_x0(A) {}
set comb_x0(B) {}
set contacts(A) {}
set contacts(B) {}
foreach side $order gate $gates {
    lassign $gate g0 g1
    if {$side eq "A"} {
        dt::rect poly $g0 $diff_y1 $g1 $comb_hi_y0
    } else {
        dt::rect poly $g0 $comb_lo_y1 $g1 $diff_y0
    }
    if {$comb_x0($side) eq ""} {
        set comb_x0($side) $g0
    }
    set comb_x1($side) $g1
    lappend contacts($side) [dt::snap [expr {($g0 + $g1) / 2}]]
}

set comb_y(A) $comb_hi_y
set comb_y(B) $comb_lo_y
foreach side {A B} {
    set y $comb_y($side)
    dt::rect poly $comb_x0($side) [expr {$y - $comb / 2}] $comb_x1($side) [expr {$y + $comb / 2}]
    foreach x $contacts($side) {
        dt::poly_m1 $x $y
    }
    set gate_bar($side) [list [expr {[lindex $contacts($side) 0] - $dt::m1_contact_end}] [expr {$y - $dt::m1_contact_end}] \
                              [expr {[lindex $contacts($side) end] + $dt::m1_contact_end}] [expr {$y + $dt::m1_contact_end}]]
    dt::rect metal1 {*}$gate_bar($side)
}

# ----------------------------------------------------------------------------
# Neutralisers
# ----------------------------------------------------------------------------

# One finger at each end, source and drain on the opposite output, so that
# a gate edge couples into both outputs alike.  The left one has its gate
# on C and sits on DCB, the right one its gate on CB and sits on DC.
foreach end {left right} side {A B} net {DCB DC} {
    set x0 $neutral_x0($end)
    set neutral_columns [dt::finger_row v nfetlvt ndiff ndc $x0 $diff_y0 $finger_w $finger_l 1 $column]
    lassign [lindex [dt::finger_gates $x0 $finger_l 1 $column] 0] g0 g1
    set gx [dt::snap [expr {($g0 + $g1) / 2}]]
    set y $comb_y($side)
    if {$side eq "A"} {
        dt::rect poly $g0 $diff_y1 $g1 $y
    } else {
        dt::rect poly $g0 $y $g1 $diff_y0
    }
    dt::poly_m1 $gx $y
    lassign $gate_bar($side) bar_x0 bar_y0_gate bar_x1 bar_y1_gate
    dt::rect metal1 [expr {min($gx - $dt::m1_contact_end, $bar_x0)}] $bar_y0_gate [expr {max($gx + $dt::m1_contact_end, $bar_x1)}] $bar_y1_gate
    foreach x $neutral_columns {
        dt::mcon_bar [expr {$x - $dt::contact_half}] $bar_y0 [expr {$x + $dt::contact_half}] $bar_y1
        dt::via1 $x $track_y($net)
        lappend neutral_x($net) $x
    }
}

# ----------------------------------------------------------------------------
# Columns and tracks
# ----------------------------------------------------------------------------

# Every column strapped in metal 1 and taken to its own track in metal 2
foreach x $columns net $column_nets {
    dt::mcon_bar [expr {$x - $dt::contact_half}] $bar_y0 [expr {$x + $dt::contact_half}] $bar_y1
    dt::via1 $x $track_y($net)
    lappend track_x($net) $x
}

# Tracks span both diffusions, so DC and DCB get the same wiring
set x0 [expr {[lindex $columns 0] - $dt::via1_reach}]
set x1 [expr {[lindex $columns end] + $dt::via1_reach}]
foreach net {DC TAIL DCB} {
    set half [expr {$track_w($net) / 2}]
    dt::rect metal2 $x0 [expr {$track_y($net) - $half}] $x1 [expr {$track_y($net) + $half}]
    if {[info exists neutral_x($net)]} {
        set n0 [expr {min($x0, [lindex $neutral_x($net) 0] - $dt::via1_reach)}]
        set n1 [expr {max($x1, [lindex $neutral_x($net) end] + $dt::via1_reach)}]
        dt::rect metal2 $n0 [expr {$track_y($net) - $half}] $n1 [expr {$track_y($net) + $half}]
    }
    set pin_box($net) [list $x0 [expr {$track_y($net) - $dt::via1_half}] [expr {$x0 + 0.32}] [expr {$track_y($net) + $dt::via1_half}]]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# TAIL stops short of the side edges, because every pair has its own tail
# mirror and a rail that abutted its neighbour would join two tails.
lassign $gate_bar(A) cx0 cy0 cx1 cy1
lassign $gate_bar(B) bx0 by0 bx1 by1
dt::pin DC   metal2 1 output signal {*}$pin_box(DC)
dt::pin DCB  metal2 2 output signal {*}$pin_box(DCB)
dt::pin C    metal1 3 input  signal $cx0 $cy0 [expr {$cx0 + 0.29}] $cy1
dt::pin CB   metal1 4 input  signal $bx0 $by0 [expr {$bx0 + 0.29}] $by1
dt::pin TAIL metal2 5 inout  signal {*}$pin_box(TAIL)
dt::pin VSS  metal1 6 inout  ground 0 0 $edge $rail

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_pair: %.3f x %.3f um, rows %s, columns %s" $width $height [join [lmap row $rows {join $row ""}] " "] $column_nets]
box values 0 0 0 0
dt::save_fixed dt_pair [file join $root mag dt_pair.mag]
quit -noprompt
