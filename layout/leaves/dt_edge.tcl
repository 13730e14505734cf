# ============================================================================
# dt_edge.tcl    edge gate layout, writes mag/dt_edge.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

#       device   fingers   width   length
set sizes {
        pass     2         4.00    0.35
        pull     1         1.50    0.15
}

foreach {device fingers width length} $sizes {
    set nf($device) $fingers
    set w($device)  $width
    set l($device)  $length
}

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

# The pass device sits in its own n-well on A.  Wells keep well_keepout
# from the side edges and from the middle of the VDD rail, so that two wells
# are 1.27 um apart across any abutted side or a VDD rail shared with a
# flipped row, whatever their nets.
set width         3.45
set height        8.65
set rail          0.48
set edge          0.30
set well_keepout  0.635
set well_enclose  0.18
set column_n      0.29
set column_p      0.36
set comb          0.33
set gate_extend   $dt::gate_extend
set tap_height    0.34
set pin_half      $dt::m1_contact_end

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set ndiff_y0    0.80
set ndiff_y1    [expr {$ndiff_y0 + $w(pull)}]
set comb_y0     [expr {$ndiff_y1 + 0.20}]
set comb_y1     [expr {$comb_y0 + $comb}]
set comb_y      [expr {$comb_y0 + $comb / 2}]
set pdiff_y0    [expr {$comb_y1 + $gate_extend}]
set pdiff_y1    [expr {$pdiff_y0 + $w(pass)}]
set ntap_y0     [expr {$pdiff_y1 + 0.29}]
set ntap_y1     [expr {$ntap_y0 + $tap_height}]
set nwell_y0    [expr {$pdiff_y0 - $well_enclose}]
set nwell_y1    [expr {$ntap_y1 + $well_enclose}]

set pass_x0     [expr {$well_keepout + $well_enclose + 0.005}]
set pass_x1     [expr {$pass_x0 + [dt::finger_length $l(pass) $nf(pass) $column_p]}]
set nwell_x0    [expr {$pass_x0 - $well_enclose}]
set nwell_x1    [expr {$pass_x1 + $well_enclose}]
set b_x         0.50

dt::require {$nwell_y0 - $ndiff_y1 >= 0.34} "pull-down too close to the A well"
dt::require {$width - $nwell_x1 >= $well_keepout} "A well too close to the right edge"
dt::require {$height - $rail / 2 - $nwell_y1 >= $well_keepout} "A well too close to the shared VDD rail"
dt::require {$height - $rail - $nwell_y1 >= 0} "A well under the VDD rail"

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_edge -silent
dt::clear
property generator layout/leaves/dt_edge.tcl

# ----------------------------------------------------------------------------
# Rails, substrate tap and A well
# ----------------------------------------------------------------------------

# No device uses VDD here.  Its rail only carries the row's supply across.
dt::rect metal1 0 0 $width $rail
set tap [dt::tap_column psd psc $edge 0.13 [expr {$width - $edge}] 0.47]
dt::rect mcon {*}$tap
set tap_li_y [lindex $tap 1]
dt::rect metal1 0 [expr {$height - $rail}] $width $height

dt::rect nwell $nwell_x0 $nwell_y0 $nwell_x1 $nwell_y1
set ntap [dt::tap_column nsd nsc $pass_x0 $ntap_y0 $pass_x1 $ntap_y1]
lassign $ntap ntap_cx0 ntap_cy0 ntap_cx1 ntap_cy1

# ----------------------------------------------------------------------------
# Pass device: A | C | A, body on A
# ----------------------------------------------------------------------------

set pass [dt::finger_row v pfetlvt pdiff pdc $pass_x0 $pdiff_y0 $w(pass) $l(pass) $nf(pass) $column_p]
set pass_gates [dt::finger_gates $pass_x0 $l(pass) $nf(pass) $column_p]
lassign $pass a_left c_x a_right

foreach x [list $a_left $a_right] {
    dt::rect locali [expr {$x - $dt::contact_half}] $pdiff_y1 [expr {$x + $dt::contact_half}] $ntap_cy1
}

# ----------------------------------------------------------------------------
# Pull-down: C | VSS, drain under the pass drain
# ----------------------------------------------------------------------------

set pull_x0 [expr {$c_x - $column_n / 2}]
set pull [dt::finger_row v nfetlvt ndiff ndc $pull_x0 $ndiff_y0 $w(pull) $l(pull) $nf(pull) $column_n]
set pull_gate [lindex [dt::finger_gates $pull_x0 $l(pull) $nf(pull) $column_n] 0]
set vss_x [lindex $pull 1]
dt::rect locali [expr {$vss_x - $dt::contact_half}] $tap_li_y [expr {$vss_x + $dt::contact_half}] $ndiff_y0

# C runs from drain to drain in local interconnect, across the gate comb
dt::rect locali [expr {$c_x - $dt::contact_half}] [expr {$ndiff_y1 - 0.14}] [expr {$c_x + $dt::contact_half}] [expr {$pdiff_y0 + 0.14}]

# ----------------------------------------------------------------------------
# Gate comb on B
# ----------------------------------------------------------------------------

dt::rect poly [expr {$b_x - $comb / 2}] $comb_y0 [lindex $pass_gates end 1] $comb_y1
dt::rect poly [lindex $pull_gate 0] [expr {$ndiff_y1 + $gate_extend}] [lindex $pull_gate 1] $comb_y0
dt::poly_m1 $b_x $comb_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Metal 1 pads are widened to meet the minimum metal 1 area
set a_y [expr {($ntap_cy0 + $ntap_cy1) / 2}]
dt::mcon_bar $ntap_cx0 $ntap_cy0 $ntap_cx1 $ntap_cy1
set c_y0 [expr {$pdiff_y0 + 1.40}]
set c_y1 [expr {$pdiff_y1 - 1.40}]
dt::mcon_bar [expr {$c_x - $dt::contact_half}] $c_y0 [expr {$c_x + $dt::contact_half}] $c_y1
dt::rect metal1 [expr {$b_x - $pin_half}] [expr {$comb_y - 0.25}] [expr {$b_x + $pin_half}] [expr {$comb_y + 0.25}]

dt::pin A   metal1 1 input  signal [expr {$ntap_cx0 - 0.03}] [expr {$ntap_cy0 - 0.03}] [expr {$ntap_cx1 + 0.03}] [expr {$ntap_cy1 + 0.03}]
dt::pin B   metal1 2 input  signal [expr {$b_x - $pin_half}] [expr {$comb_y - 0.25}] [expr {$b_x + $pin_half}] [expr {$comb_y + 0.25}]
dt::pin C   metal1 3 output signal [expr {$c_x - $dt::m1_contact_side}] [expr {$c_y0 - 0.06}] [expr {$c_x + $dt::m1_contact_side}] [expr {$c_y1 + 0.06}]
dt::pin VDD metal1 4 inout  power  0 [expr {$height - $rail}] $edge $height
dt::pin VSS metal1 5 inout  ground 0 0 $edge $rail

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_edge: %.3f x %.3f um, A well %.3f %.3f %.3f %.3f" \
          $width $height $nwell_x0 $nwell_y0 $nwell_x1 $nwell_y1]
box values 0 0 0 0
dt::save_fixed dt_edge [file join $root mag dt_edge.mag]
quit -noprompt
