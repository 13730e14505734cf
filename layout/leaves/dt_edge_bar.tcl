# ============================================================================
# dt_edge_bar.tcl    complement edge gate layout, writes mag/dt_edge_bar.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

#       device   fingers   width   length
set sizes {
        pass     2         3.00    0.35
        raise    1         1.00    0.35
}

foreach {device fingers width length} $sizes {
    set nf($device) $fingers
    set w($device)  $width
    set l($device)  $length
}

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

# Height and rails equal those of dt_edge, so the two gates share a row.
# The VDD well keeps the same distances as the A well of dt_edge, so that
# it clears that well across any abutted side or shared VDD rail.
set width         4.80
set height        8.65
set rail          0.48
set edge          0.30
set well_keepout  0.635
set well_enclose  0.18
set column_p      0.36
set comb          0.33
set gate_extend   $dt::gate_extend
set tap_height    0.34
set diff_space    0.27
set pin_half      $dt::m1_contact_end

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set pdiff_y1    6.96
set pdiff_y0    [expr {$pdiff_y1 - $w(pass)}]
set raise_y1    [expr {$pdiff_y0 + $w(raise)}]
set comb_y1     [expr {$pdiff_y0 - $gate_extend}]
set comb_y0     [expr {$comb_y1 - $comb}]
set comb_y      [expr {$comb_y0 + $comb / 2}]
set contact_y   [expr {$comb_y - 0.03}]
set ntap_y0     [expr {$pdiff_y1 + 0.29}]
set ntap_y1     [expr {$ntap_y0 + $tap_height}]
set nwell_y0    [expr {$pdiff_y0 - $well_enclose}]
set nwell_y1    [expr {$ntap_y1 + $well_enclose}]

set pass_x0     [expr {$well_keepout + $well_enclose + 0.005}]
set pass_x1     [expr {$pass_x0 + [dt::finger_length $l(pass) $nf(pass) $column_p]}]
set raise_x0    [expr {$pass_x1 + $diff_space}]
set raise_x1    [expr {$raise_x0 + [dt::finger_length $l(raise) $nf(raise) $column_p]}]
set nwell_x0    [expr {$pass_x0 - $well_enclose}]
set nwell_x1    [expr {$raise_x1 + $well_enclose}]
set ab_x        0.50

set b_y0        [expr {$pdiff_y1 - 0.80}]
set b_y1        [expr {$pdiff_y1 - 0.20}]
set cb_y0       [expr {$pdiff_y0 + 0.14}]
set cb_y1       [expr {$pdiff_y0 + 0.74}]

dt::require {$width - $nwell_x1 >= $well_keepout} "VDD well too close to the right edge"
dt::require {$height - $rail / 2 - $nwell_y1 >= $well_keepout} "VDD well too close to the shared VDD rail"
dt::require {$cb_y1 <= $raise_y1 - 0.14} "CB bar runs off the pull-up drain"

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_edge_bar -silent
dt::clear
property generator layout/leaves/dt_edge_bar.tcl

# ----------------------------------------------------------------------------
# Rails, taps and VDD well
# ----------------------------------------------------------------------------

# No device uses VSS here.  Its rail and tap hold the substrate of the row.
dt::rect metal1 0 0 $width $rail
set tap [dt::tap_column psd psc $edge 0.13 [expr {$width - $edge}] 0.47]
dt::rect mcon {*}$tap
dt::rect metal1 0 [expr {$height - $rail}] $width $height

dt::rect nwell $nwell_x0 $nwell_y0 $nwell_x1 $nwell_y1
set ntap [dt::tap_column nsd nsc $pass_x0 $ntap_y0 $raise_x1 $ntap_y1]
lassign $ntap ntap_cx0 ntap_cy0 ntap_cx1 ntap_cy1

# The well tap sits under the well's keep-out, below the rail, and a
# metal 1 strap takes it up to the rail
dt::mcon_bar $ntap_cx0 $ntap_cy0 $ntap_cx1 $ntap_cy1
dt::rect metal1 [expr {$ntap_cx0 - 0.06}] [expr {$ntap_cy0 - 0.03}] [expr {$ntap_cx1 + 0.06}] $height

# ----------------------------------------------------------------------------
# Pass device: B | CB | B, gates on AB
# ----------------------------------------------------------------------------

set pass [dt::finger_row v pfetlvt pdiff pdc $pass_x0 $pdiff_y0 $w(pass) $l(pass) $nf(pass) $column_p]
set pass_gates [dt::finger_gates $pass_x0 $l(pass) $nf(pass) $column_p]
lassign $pass b_left cb_x b_right

dt::rect poly [expr {$ab_x - $comb / 2}] $comb_y0 [lindex $pass_gates end 1] $comb_y1
dt::poly_m1 $ab_x $contact_y

# ----------------------------------------------------------------------------
# Pull-up: CB | VDD, gate on A
# ----------------------------------------------------------------------------

set raise [dt::finger_row v pfetlvt pdiff pdc $raise_x0 $pdiff_y0 $w(raise) $l(raise) $nf(raise) $column_p]
set raise_gate [lindex [dt::finger_gates $raise_x0 $l(raise) $nf(raise) $column_p] 0]
lassign $raise cb_raise_x vdd_x
set a_x [dt::snap [expr {([lindex $raise_gate 0] + [lindex $raise_gate 1]) / 2}]]

# The contact sits 30 nm below the comb's centre to keep 0.235 um from the
# pull-up diffusion (licon.9)
dt::rect poly [expr {$a_x - $comb / 2}] $comb_y0 [expr {$a_x + $comb / 2}] $comb_y1
dt::poly_m1 $a_x $contact_y
dt::rect locali [expr {$vdd_x - $dt::contact_half}] $raise_y1 [expr {$vdd_x + $dt::contact_half}] $ntap_cy1

# ----------------------------------------------------------------------------
# B and CB straps in metal 1
# ----------------------------------------------------------------------------

# B is joined above CB, so each strap crosses the other net's column in
# local interconnect only
foreach x [list $b_left $b_right] {
    dt::rect mcon [expr {$x - $dt::contact_half}] [expr {$b_y0 + 0.06}] [expr {$x + $dt::contact_half}] [expr {$b_y1 - 0.06}]
}
foreach x [list $cb_x $cb_raise_x] {
    dt::rect mcon [expr {$x - $dt::contact_half}] [expr {$cb_y0 + 0.06}] [expr {$x + $dt::contact_half}] [expr {$cb_y1 - 0.06}]
}

dt::rect metal1 [expr {$b_left - $dt::m1_contact_side}] $b_y0 [expr {$b_right + $dt::m1_contact_side}] $b_y1
dt::rect metal1 [expr {$cb_x - $dt::m1_contact_side}] $cb_y0 [expr {$cb_raise_x + $dt::m1_contact_side}] $cb_y1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Gate pads are widened to meet the minimum metal 1 area
foreach x [list $a_x $ab_x] {
    dt::rect metal1 [expr {$x - $pin_half}] [expr {$contact_y - 0.25}] [expr {$x + $pin_half}] [expr {$contact_y + 0.25}]
}

dt::pin A   metal1 1 input  signal [expr {$a_x - $pin_half}] [expr {$contact_y - 0.25}] [expr {$a_x + $pin_half}] [expr {$contact_y + 0.25}]
dt::pin AB  metal1 2 input  signal [expr {$ab_x - $pin_half}] [expr {$contact_y - 0.25}] [expr {$ab_x + $pin_half}] [expr {$contact_y + 0.25}]
dt::pin B   metal1 3 input  signal [expr {$b_left - $dt::m1_contact_side}] $b_y0 [expr {$b_right + $dt::m1_contact_side}] $b_y1
dt::pin CB  metal1 4 output signal [expr {$cb_x - $dt::m1_contact_side}] $cb_y0 [expr {$cb_raise_x + $dt::m1_contact_side}] $cb_y1
dt::pin VDD metal1 5 inout  power  0 [expr {$height - $rail}] $edge $height
dt::pin VSS metal1 6 inout  ground 0 0 $edge $rail

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_edge_bar: %.3f x %.3f um, VDD well %.3f %.3f %.3f %.3f" \
          $width $height $nwell_x0 $nwell_y0 $nwell_x1 $nwell_y1]
box values 0 0 0 0
dt::save_fixed dt_edge_bar [file join $root mag dt_edge_bar.mag]
quit -noprompt
