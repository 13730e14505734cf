# ============================================================================
# dt_mcml.tcl    MCML delay stage layout, writes mag/dt_mcml.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

# Fingers are per side for the pair and the loads, and per output for the
# capacitor and the dummy.  Pair and load finger counts must be even.  The
# resistor length is the model length, and its width is fixed by the device.
#       device   fingers   width   length
set sizes {
        tail     6         3.00    1.00
        pair     2         3.80    0.15
        load     4         2.50    0.80
        cap      1         2.05    1.20
        dummy    1         1.00    0.15
        res      1         0.69    15.50
}

foreach {device fingers width length} $sizes {
    set nf($device) $fingers
    set w($device)  $width
    set l($device)  $length
}

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

set edge          0.30
set rail          0.48
set m2_track      0.26
set m2_rail       0.30
set track_pitch   0.715
set track_vctrl   0.240

set column_n      0.29
set column_pair   0.35
set column_load   0.36
set comb          0.33
set comb_space    0.21
set gate_extend   $dt::gate_extend
set row_gap       0.40

set res_margin    0.42
set res_gap       0.30
set head_overhang 0.45
set out_pitch     1.00

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

foreach device {pair load} {
    dt::require {$nf($device) % 2 == 0} "$device needs an even finger count a side"
}
foreach device {tail pair load cap dummy} {
    dt::require {$nf($device) >= 1} "$device needs at least one finger"
}

# Rows along y, bottom to top
set comb_lo_y0  0.69
set comb_lo_y1  [expr {$comb_lo_y0 + $comb}]
set comb_lo_y   [expr {$comb_lo_y0 + $comb / 2}]
set ndiff_y0    [expr {$comb_lo_y1 + $comb_space + $gate_extend}]
set ndiff_top   [expr {max($w(tail), $w(pair), $w(cap), $w(dummy))}]
set comb_hi_y0  [expr {$ndiff_y0 + $ndiff_top + $gate_extend + $comb_space}]
set track_p     [expr {$comb_hi_y0 + $comb / 2}]
set track_n     [expr {$track_p - $track_pitch}]

set cs_y0       [expr {$ndiff_y0 + 0.20}]
set cs_y1       [expr {$cs_y0 + 0.37}]
set drain_y     [expr {min($track_n, $ndiff_y0 + $w(pair) - 0.20)}]
dt::require {$drain_y - $cs_y1 >= 0.40} "pair too narrow for the drain and tail contacts"

set res_n_y     [expr {$comb_hi_y0 + $comb + 0.48}]
set res_p_y     [expr {$res_n_y + $w(res) + $res_gap}]
set pdiff_y0    [expr {$res_p_y + $w(res) + 0.66}]
set pdiff_y1    [expr {$pdiff_y0 + $w(load)}]
set comb_vbp_y0 [expr {$pdiff_y1 + $gate_extend}]
set track_vbp   [expr {$comb_vbp_y0 + $comb / 2}]
set height      [expr {$comb_vbp_y0 + $comb + 0.14 + 0.52}]
set nwell_y0    [expr {$pdiff_y0 - 0.18}]

# Columns along x, left to right
set tail_contact_x 0.615
set tail_x0     [expr {$tail_contact_x + $comb / 2 + 0.30}]
set tail_x1     [expr {$tail_x0 + [dt::finger_length $l(tail) $nf(tail) $column_n]}]
set spine_x0    [expr {$tail_x1 + 0.34}]
set input_x     [expr {$spine_x0 + $comb / 2}]
set pair_x0     [expr {$spine_x0 + $comb + 0.33}]
set pair_x1     [expr {$pair_x0 + [dt::finger_length $l(pair) [expr {2 * $nf(pair)}] $column_pair]}]

# Restorer tap pads sit in the gap after the OUTP capacitor and the OUTN dummy
set node_rows {}
set x [expr {$pair_x1 + $row_gap}]
foreach {device net} {cap OUTP dummy OUTP dummy OUTN cap OUTN} {
    lappend node_rows $device $net $x
    set x [expr {$x + [dt::finger_length $l($device) $nf($device) $column_n] + $row_gap}]
    set gap_x($device,$net) [expr {$x - $row_gap / 2}]
}
set nodes_x1    [expr {$x - $row_gap}]
set tap_p_x     $gap_x(cap,OUTP)
set tap_n_x     $gap_x(dummy,OUTN)

set res_length  [expr {$l(res) - $dt::res_delta + 2 * $dt::head_length}]
set out_p_x     [expr {max($nodes_x1 + $row_gap + $out_pitch, \
                           $res_margin + $res_length - $head_overhang)}]
set out_n_x     [expr {$out_p_x - $out_pitch}]
set width       [expr {$out_p_x + $head_overhang + $res_margin}]
set res_x       [expr {$width - $res_margin - $res_length}]

set load_nf     [expr {2 * $nf(load)}]
set load_x1     [expr {$out_p_x + $column_load / 2}]
set load_x0     [expr {$load_x1 - [dt::finger_length $l(load) $load_nf $column_load]}]
set vbp_x       [expr {$load_x0 - 0.285}]
dt::require {$vbp_x - $comb / 2 > $res_x + 1.50} "load row runs into the VDD strap"

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_mcml -silent
dt::clear
property generator layout/leaves/dt_mcml.tcl

# ----------------------------------------------------------------------------
# Rails and taps
# ----------------------------------------------------------------------------

dt::rect metal1 0 0 $width $rail
set tap [dt::tap_column psd psc $edge 0.13 [expr {$width - $edge}] 0.47]
dt::rect mcon {*}$tap
set tap_li_y [lindex $tap 1]

dt::rect metal1 0 [expr {$height - $rail}] $width $height
set tap [dt::tap_column nsd nsc $edge [expr {$height - 0.52}] [expr {$width - $edge}] [expr {$height - 0.18}]]
dt::rect mcon {*}$tap
dt::rect nwell 0 $nwell_y0 $width $height

foreach y [list $track_vctrl $track_vbp] {
    dt::rect metal2 0 [expr {$y - $m2_rail / 2}] $width [expr {$y + $m2_rail / 2}]
}

# Columns tied to VSS run down in local interconnect to the tap
proc vss_column {x} {
    global tap_li_y ndiff_y0
    dt::rect locali [expr {$x - $dt::contact_half}] $tap_li_y [expr {$x + $dt::contact_half}] $ndiff_y0
}

# ----------------------------------------------------------------------------
# Tail: VSS | CS | VSS ..., gate comb below on VCTRL
# ----------------------------------------------------------------------------

set tail [dt::finger_row v nfetlvt ndiff ndc $tail_x0 $ndiff_y0 $w(tail) $l(tail) $nf(tail) $column_n]
set tail_gates [dt::finger_gates $tail_x0 $l(tail) $nf(tail) $column_n]

dt::rect poly [expr {$tail_contact_x - $comb / 2}] $comb_lo_y0 [lindex $tail_gates end 1] $comb_lo_y1
foreach gate $tail_gates {
    dt::rect poly [lindex $gate 0] $comb_lo_y1 [lindex $gate 1] $ndiff_y0
}
dt::poly_stack $tail_contact_x $comb_lo_y

# VCTRL rail runs over the VSS rail, which shields it from the signal tracks
dt::rect metal2 [expr {$tail_contact_x - $dt::via1_reach}] $track_vctrl [expr {$tail_contact_x + $dt::via1_reach}] $comb_lo_y

set cs_columns {}
set index 0
foreach x $tail {
    if {$index % 2 == 0} {
        vss_column $x
    } else {
        lappend cs_columns $x
    }
    incr index
}

# ----------------------------------------------------------------------------
# Input pair: OUTN | INP | CS | INN | OUTP | INN | CS | INP | OUTN
# ----------------------------------------------------------------------------

set pair_nf   [expr {2 * $nf(pair)}]
set pair      [dt::finger_row v nfetlvt ndiff ndc $pair_x0 $ndiff_y0 $w(pair) $l(pair) $pair_nf $column_pair]
set pair_gates [dt::finger_gates $pair_x0 $l(pair) $pair_nf $column_pair]
set pair_y1   [expr {$ndiff_y0 + $w(pair)}]

set inn_end 0
set inp_end 0
set index 0
foreach gate $pair_gates {
    lassign $gate g0 g1
    if {$index % 4 == 1 || $index % 4 == 2} {
        dt::rect poly $g0 $comb_lo_y1 $g1 $ndiff_y0
        set inn_end $g1
    } else {
        dt::rect poly $g0 $pair_y1 $g1 $comb_hi_y0
        set inp_end $g1
    }
    incr index
}

# INN comb below with a spine up to the INN track, INP comb above
dt::rect poly $spine_x0 $comb_lo_y0 $inn_end $comb_lo_y1
dt::rect poly $spine_x0 $comb_lo_y1 [expr {$spine_x0 + $comb}] [expr {$track_n + $comb / 2}]
dt::poly_stack $input_x $track_n

dt::rect poly $spine_x0 $comb_hi_y0 $inp_end [expr {$comb_hi_y0 + $comb}]
dt::poly_stack $input_x $track_p

# Drains up to the output tracks, common source to the tail
set outn_columns {}
set outp_columns {}
set index 0
foreach x $pair {
    switch [expr {$index % 4}] {
        0 {
            dt::mcon_bar [expr {$x - $dt::contact_half}] [expr {$drain_y - 0.14}] [expr {$x + $dt::contact_half}] [expr {$drain_y + 0.14}]
            dt::rect metal1 [expr {$x - $dt::via1_half}] [expr {$drain_y - 0.20}] [expr {$x + $dt::via1_half}] [expr {$track_n + $dt::via1_reach}]
            dt::via1 $x $track_n
            lappend outn_columns $x
        }
        2 {
            dt::mcon_bar [expr {$x - $dt::contact_half}] [expr {$drain_y - 0.14}] [expr {$x + $dt::contact_half}] [expr {$drain_y + 0.14}]
            dt::rect metal1 [expr {$x - $dt::via1_half}] [expr {$drain_y - 0.20}] [expr {$x + $dt::via1_half}] [expr {$track_p + $dt::via1_reach}]
            dt::via1 $x $track_p
            lappend outp_columns $x
        }
        default {
            lappend cs_columns $x
        }
    }
    incr index
}

foreach x $cs_columns {
    dt::mcon_bar [expr {$x - $dt::contact_half}] $cs_y0 [expr {$x + $dt::contact_half}] $cs_y1
}
dt::rect metal1 [expr {[lindex $cs_columns 0] - $dt::m1_contact_side}] [expr {$cs_y0 - 0.03}] \
                [expr {[lindex $cs_columns end] + $dt::m1_contact_side}] [expr {$cs_y1 + 0.03}]

# ----------------------------------------------------------------------------
# Node capacitance and dummy restorer inputs, gates on the outputs
# ----------------------------------------------------------------------------

foreach {device net x0} $node_rows {
    set columns [dt::finger_row v nfetlvt ndiff ndc $x0 $ndiff_y0 $w($device) $l($device) $nf($device) $column_n]
    set gates  [dt::finger_gates $x0 $l($device) $nf($device) $column_n]
    foreach x $columns {
        vss_column $x
    }

    # Gates joined at the OUTP track height, above every diffusion
    set g0 [lindex $gates 0 0]
    set g1 [lindex $gates end 1]
    dt::rect poly $g0 [expr {$ndiff_y0 + $w($device) + $gate_extend}] $g1 $track_p
    dt::rect poly $g0 $comb_hi_y0 $g1 [expr {$comb_hi_y0 + $comb}]
    set gx [dt::snap [expr {([lindex $gates 0 0] + [lindex $gates 0 1]) / 2}]]
    if {$net eq "OUTP"} {
        dt::poly_stack $gx $track_p
    } else {
        dt::poly_m1 $gx $track_p
        dt::rect metal1 [expr {$gx - $dt::via1_half}] [expr {$track_n - $dt::via1_reach}] [expr {$gx + $dt::via1_half}] $track_p
        dt::via1 $gx $track_n
    }
}

# ----------------------------------------------------------------------------
# Load resistors, VDD heads at the left
# ----------------------------------------------------------------------------

lassign [dt::poly_resistor $res_x $res_n_y $l(res) $w(res)] left_a left_b right_a right_b
dt::poly_resistor $res_x $res_p_y $l(res) $w(res)

# VDD heads joined and taken up to the rail
dt::rect locali $left_a [expr {$res_n_y + $w(res)}] $left_b $res_p_y
dt::mcon_bar [expr {$res_x + 0.18}] [expr {$res_n_y + 0.11}] [expr {$left_b - 0.18}] [expr {$res_p_y + $w(res) - 0.11}]
dt::rect metal1 [expr {$res_x + 0.18}] [expr {$res_n_y + 0.05}] [expr {$res_x + 0.98}] $height

# Output heads to the output straps
dt::require {$out_n_x - 0.25 >= $right_a + 0.20} "OUTN strap misses its resistor head"
dt::mcon_bar [expr {$out_n_x - 0.25}] [expr {$res_n_y + 0.11}] [expr {$out_n_x + 0.25}] [expr {$res_n_y + $w(res) - 0.11}]
dt::mcon_bar [expr {$out_p_x - 0.25}] [expr {$res_p_y + 0.11}] [expr {$out_p_x + 0.25}] [expr {$res_p_y + $w(res) - 0.11}]

# ----------------------------------------------------------------------------
# PMOS loads: OUTP | VDD | OUTN | VDD | OUTP ..., one gate comb on VBP
# ----------------------------------------------------------------------------

set load [dt::finger_row v pfetlvt pdiff pdc $load_x0 $pdiff_y0 $w(load) $l(load) $load_nf $column_load]
set load_gates [dt::finger_gates $load_x0 $l(load) $load_nf $column_load]

dt::rect poly [expr {$vbp_x - $comb / 2}] $comb_vbp_y0 [lindex $load_gates end 1] [expr {$comb_vbp_y0 + $comb}]
dt::poly_stack $vbp_x $track_vbp

set bar_y0 [expr {$pdiff_y0 - 0.47}]
set bar_y1 [expr {$pdiff_y0 - 0.30}]
set nbar_y0 [expr {$pdiff_y0 + 0.20}]
set nbar_y1 [expr {$nbar_y0 + 0.37}]
set load_p {}
set load_n {}
set index 0
foreach x $load {
    if {$index % 2 == 1} {
        dt::rect locali [expr {$x - $dt::contact_half}] $pdiff_y1 [expr {$x + $dt::contact_half}] [expr {$height - 0.30}]
    } elseif {$index % 4 == 0} {
        dt::rect locali [expr {$x - $dt::contact_half}] $bar_y0 [expr {$x + $dt::contact_half}] $pdiff_y0
        lappend load_p $x
    } else {
        dt::mcon_bar [expr {$x - $dt::contact_half}] $nbar_y0 [expr {$x + $dt::contact_half}] $nbar_y1
        lappend load_n $x
    }
    incr index
}

# OUTP columns joined below the diffusion in local interconnect
dt::rect locali [expr {[lindex $load_p 0] - $dt::contact_half}] $bar_y0 [expr {[lindex $load_p end] + $dt::contact_half}] $bar_y1
dt::mcon_bar [expr {$out_p_x - $dt::contact_half}] $bar_y0 [expr {$out_p_x + $dt::contact_half}] $bar_y1
dt::rect metal1 [expr {$out_p_x - 0.15}] [expr {$track_p - $dt::via1_reach}] [expr {$out_p_x + 0.15}] [expr {$bar_y1 + 0.03}]
dt::via1 $out_p_x $track_p

# OUTN columns joined over the diffusion in metal 1
set nbar_x0 [expr {min([lindex $load_n 0], $out_n_x)}]
set nbar_x1 [expr {max([lindex $load_n end], $out_n_x)}]
dt::rect metal1 [expr {$nbar_x0 - $dt::m1_contact_side}] [expr {$nbar_y0 - 0.03}] [expr {$nbar_x1 + $dt::m1_contact_side}] [expr {$nbar_y1 + 0.03}]
dt::rect metal1 [expr {$out_n_x - $dt::via1_half}] [expr {$track_n - $dt::via1_reach}] [expr {$out_n_x + $dt::via1_half}] [expr {$nbar_y1 + 0.03}]
dt::via1 $out_n_x $track_n

# ----------------------------------------------------------------------------
# Signal tracks and ports
# ----------------------------------------------------------------------------

set half [expr {$m2_track / 2}]
dt::rect metal2 0 [expr {$track_p - $half}] [expr {$input_x + $dt::via1_reach}] [expr {$track_p + $half}]
dt::rect metal2 0 [expr {$track_n - $half}] [expr {$input_x + $dt::via1_reach}] [expr {$track_n + $half}]
dt::rect metal2 [expr {[lindex $outp_columns 0] - $dt::via1_reach}] [expr {$track_p - $half}] $width [expr {$track_p + $half}]
dt::rect metal2 [expr {[lindex $outn_columns 0] - $dt::via1_reach}] [expr {$track_n - $half}] $width [expr {$track_n + $half}]

# Tap landings for the restorers, reached in metal 3 from above or below
dt::via2 $tap_p_x $track_p
dt::via2 $tap_n_x $track_n

set rail_half [expr {$m2_rail / 2}]
dt::pin INP   metal2 1 input  signal 0 [expr {$track_p - $half}] $edge [expr {$track_p + $half}]
dt::pin INN   metal2 2 input  signal 0 [expr {$track_n - $half}] $edge [expr {$track_n + $half}]
dt::pin OUTP  metal2 3 output signal [expr {$width - $edge}] [expr {$track_p - $half}] $width [expr {$track_p + $half}]
dt::pin OUTN  metal2 4 output signal [expr {$width - $edge}] [expr {$track_n - $half}] $width [expr {$track_n + $half}]
dt::pin VBP   metal2 5 input  signal 0 [expr {$track_vbp - $rail_half}] $edge [expr {$track_vbp + $rail_half}]
dt::pin VCTRL metal2 6 input  signal [expr {$width - $edge}] [expr {$track_vctrl - $rail_half}] $width [expr {$track_vctrl + $rail_half}]
dt::pin VDD   metal1 7 inout  power  0 [expr {$height - $rail}] $edge $height
dt::pin VSS   metal1 8 inout  ground 0 0 $edge $rail

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_mcml: %.3f x %.3f um, tracks P %.3f N %.3f, taps P %.3f N %.3f" \
          $width $height $track_p $track_n $tap_p_x $tap_n_x]
box values 0 0 0 0
dt::save_fixed dt_mcml [file join $root mag dt_mcml.mag]
quit -noprompt
