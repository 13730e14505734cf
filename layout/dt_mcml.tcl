# ============================================================================
# dt_mcml.tcl    MCML delay stage layout, writes mag/dt_mcml.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set root [file dirname $here]

load dt_mcml -silent
box -100um -100um 100um 100um
erase *
erase labels
property generator layout/dt_mcml.tcl

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set width       19.00
set height      10.62

set track_p     3.515
set track_vctrl 0.240
set track_n     2.800
set track_vbp   9.795

set rail        0.48
set m2_track    0.26
set m2_rail     0.30

set res_x       0.42
set res_n_y     4.16
set res_p_y     5.15
set res_w       0.69
set res_l       14

# ----------------------------------------------------------------------------
# Rails and taps
# ----------------------------------------------------------------------------

dt::rect metal1 0 0 $width $rail
set tap [dt::tap_strip psd psc 0.30 0.13 [expr {$width - 0.30}] 0.47]
dt::rect mcon {*}$tap

dt::rect metal1 0 [expr {$height - $rail}] $width $height
set tap [dt::tap_strip nsd nsc 0.30 [expr {$height - 0.52}] [expr {$width - 0.30}] [expr {$height - 0.18}]]
dt::rect mcon {*}$tap
dt::rect nwell 0 6.32 $width $height

foreach y [list $track_vctrl $track_vbp] {
    dt::rect metal2 0 [expr {$y - $m2_rail / 2}] $width [expr {$y + $m2_rail / 2}]
}

# ----------------------------------------------------------------------------
# Tail: VSS | CS | VSS, gates along x
# ----------------------------------------------------------------------------

dt::finger_row h nfetlvt ndiff ndc 0.75 1.00 5.0 1.0 2 0.29

# Gate spine on VCTRL
dt::rect poly 0.45 1.04 0.80 3.33
dt::rect poly 0.80 1.04 1.00 2.04
dt::rect poly 0.80 2.33 1.00 3.33
dt::poly_stack 0.625 1.20

# VCTRL rail runs over the VSS rail, which shields it from the signal tracks
dt::rect metal2 0.465 $track_vctrl 0.785 1.20

# Sources to VSS
dt::mcon_bar 1.10 0.81 5.90 0.98
dt::rect metal1 1.06 0 5.94 0.84
dt::mcon_bar 1.10 3.39 5.90 3.56
dt::rect metal1 1.06 0 1.50 3.59

# ----------------------------------------------------------------------------
# Input pair: OUTN | INP | CS | INN | OUTP | INN | CS | INP | OUTN
# ----------------------------------------------------------------------------

set pair [dt::finger_row v nfetlvt ndiff ndc 7.00 1.36 1.65 0.15 4 0.35]
lassign $pair outn_a cs_a outp cs_b outn_b

# INN gates joined below the diffusion, INP gates above
dt::rect poly 6.34 0.69 8.50 1.02
dt::rect poly 6.34 1.02 6.67 2.97
dt::rect poly 7.85 1.02 8.00 1.23
dt::rect poly 8.35 1.02 8.50 1.23
dt::poly_stack 6.505 $track_n

dt::rect poly 6.34 3.35 9.00 3.68
dt::rect poly 7.35 3.14 7.50 3.35
dt::rect poly 8.85 3.14 9.00 3.35
dt::poly_stack 6.505 $track_p

# Drains to the output tracks
foreach x [list $outn_a $outn_b] {
    dt::mcon_bar [expr {$x - 0.085}] 2.67 [expr {$x + 0.085}] 2.95
    dt::via1 $x $track_n
}
dt::mcon_bar [expr {$outp - 0.085}] 2.67 [expr {$outp + 0.085}] 2.95
dt::rect metal1 [expr {$outp - 0.115}] 2.67 [expr {$outp + 0.115}] $track_p
dt::via1 $outp $track_p

# Common source to the tail
foreach x [list $cs_a $cs_b] {
    dt::mcon_bar [expr {$x - 0.085}] 2.00 [expr {$x + 0.085}] 2.37
}
dt::mcon_bar 2.30 2.10 5.90 2.27
dt::rect metal1 2.24 1.97 [expr {$cs_b + 0.115}] 2.40

# ----------------------------------------------------------------------------
# Node capacitance and dummy restorer inputs, gates along x
# ----------------------------------------------------------------------------

# OUTP side: spine at the right, contact on the OUTP track
dt::finger_row h nfetlvt ndiff ndc 0.75 10.00 3.0 1.2 1 0.29
dt::finger_row h nfetlvt ndiff ndc 2.83 12.00 1.0 0.15 1 0.29
dt::rect poly 13.13 1.04 13.66 2.24
dt::rect poly 13.13 3.12 13.66 3.27
dt::rect poly 13.33 1.04 13.66 3.68
dt::poly_stack 13.495 $track_p

# OUTN side: spine at the left, contact on the OUTN track
dt::finger_row h nfetlvt ndiff ndc 0.75 14.60 3.0 1.2 1 0.29
dt::finger_row h nfetlvt ndiff ndc 2.83 14.60 1.0 0.15 1 0.29
dt::rect poly 14.07 1.04 14.47 2.24
dt::rect poly 14.07 3.12 14.47 3.27
dt::rect poly 14.07 1.04 14.40 3.27
dt::poly_stack 14.235 $track_n

# Sources and drains to VSS
foreach {x0 x1 xd0 xd1 xv0 xv1} {10.00 13.00 12.00 13.00 10.06 10.36
                                 14.60 17.60 14.60 15.60 17.24 17.54} {
    dt::mcon_bar [expr {$x0 + 0.10}] 0.81 [expr {$x1 - 0.10}] 0.98
    dt::rect metal1 [expr {$x0 + 0.06}] 0 [expr {$x1 - 0.06}] 0.84
    dt::mcon_bar [expr {$x0 + 0.10}] 2.30 [expr {$x1 - 0.10}] 2.47
    dt::rect metal1 $xv0 0 $xv1 2.50
    dt::mcon_bar [expr {$xd0 + 0.10}] 2.89 [expr {$xd1 - 0.10}] 3.06
    dt::mcon_bar [expr {$xd0 + 0.10}] 3.33 [expr {$xd1 - 0.10}] 3.50
    dt::rect metal1 [expr {$xd0 + 0.06}] 2.27 [expr {$xd1 - 0.06}] 3.53
}

# ----------------------------------------------------------------------------
# Load resistors, VDD heads at the left
# ----------------------------------------------------------------------------

lassign [dt::poly_resistor $res_x $res_n_y $res_l $res_w] left_a left_b
dt::poly_resistor $res_x $res_p_y $res_l $res_w

# VDD heads joined and taken up to the rail
dt::rect locali $left_a [expr {$res_n_y + $res_w}] $left_b $res_p_y
dt::mcon_bar 0.60 4.27 2.40 5.73
dt::rect metal1 0.60 4.21 1.40 $height

# Output heads to the load drains
dt::mcon_bar 16.60 4.27 17.10 4.74
dt::mcon_bar 17.70 5.26 18.40 5.73

# ----------------------------------------------------------------------------
# PMOS loads: OUTP | VDD | OUTN | VDD | OUTP, one gate comb on VBP
# ----------------------------------------------------------------------------

set load [dt::finger_row v pfetlvt pdiff pdc 15.23 6.50 3.0 0.35 4 0.36]
lassign $load outp_a vdd_a outn vdd_b outp_b

dt::rect poly 14.78 9.63 18.07 9.96
dt::poly_stack 14.945 $track_vbp

# VDD strips up to the tap
foreach x [list $vdd_a $vdd_b] {
    dt::rect locali [expr {$x - 0.085}] 9.50 [expr {$x + 0.085}] [expr {$height - 0.30}]
}

# OUTP strips joined below the diffusion, down past the head
foreach x [list $outp_a $outp_b] {
    dt::rect locali [expr {$x - 0.085}] 6.03 [expr {$x + 0.085}] 6.50
}
dt::rect locali [expr {$outp_a - 0.085}] 6.03 [expr {$outp_b + 0.085}] 6.20
dt::mcon_bar [expr {$outp_b - 0.085}] 6.03 [expr {$outp_b + 0.085}] 6.20
dt::rect metal1 [expr {$outp_b - 0.15}] [expr {$track_p - 0.16}] [expr {$outp_b + 0.15}] 6.26
dt::via1 $outp_b $track_p

# OUTN strip down past the head
dt::mcon_bar [expr {$outn - 0.085}] 6.56 [expr {$outn + 0.085}] 6.90
dt::rect metal1 [expr {$outn - 0.115}] $track_n [expr {$outn + 0.115}] 6.93
dt::via1 $outn $track_n

# ----------------------------------------------------------------------------
# Signal tracks and ports
# ----------------------------------------------------------------------------

set half [expr {$m2_track / 2}]
dt::rect metal2 0 [expr {$track_p - $half}] 6.665 [expr {$track_p + $half}]
dt::rect metal2 0 [expr {$track_n - $half}] 6.665 [expr {$track_n + $half}]
dt::rect metal2 [expr {$outp - 0.16}] [expr {$track_p - $half}] $width [expr {$track_p + $half}]
dt::rect metal2 [expr {$outn_a - 0.16}] [expr {$track_n - $half}] $width [expr {$track_n + $half}]

# Tap landings for the restorers, reached in metal 3 from above or below
dt::via2 11.00 $track_p
dt::via2 12.00 $track_n

set edge 0.30
dt::pin INP   metal2 1 input  signal 0 [expr {$track_p - $half}] $edge [expr {$track_p + $half}]
dt::pin INN   metal2 2 input  signal 0 [expr {$track_n - $half}] $edge [expr {$track_n + $half}]
dt::pin OUTP  metal2 3 output signal [expr {$width - $edge}] [expr {$track_p - $half}] $width [expr {$track_p + $half}]
dt::pin OUTN  metal2 4 output signal [expr {$width - $edge}] [expr {$track_n - $half}] $width [expr {$track_n + $half}]
dt::pin VBP   metal2 5 input  signal 0 [expr {$track_vbp - $m2_rail / 2}] $edge [expr {$track_vbp + $m2_rail / 2}]
dt::pin VCTRL metal2 6 input  signal [expr {$width - $edge}] [expr {$track_vctrl - $m2_rail / 2}] $width [expr {$track_vctrl + $m2_rail / 2}]
dt::pin VDD   metal1 7 inout  power  0 [expr {$height - $rail}] $edge $height
dt::pin VSS   metal1 8 inout  ground 0 0 $edge $rail

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

box values 0 0 0 0
dt::save_fixed dt_mcml [file join $root mag dt_mcml.mag]
quit -noprompt
