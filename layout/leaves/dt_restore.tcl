# ============================================================================
# dt_restore.tcl    restorer layout, writes mag/dt_restore.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root
set target [file join $root mag dt_restore.mag]
if {[info exists env(DT_RESTORE_MAG)]} {
    set target $env(DT_RESTORE_MAG)
}

# ----------------------------------------------------------------------------
# Device rows (um)
# ----------------------------------------------------------------------------

# One row a finger_row. Columns name the net of every contact column, first
# to last. VSS and VDD columns run in local interconnect to their tap, every
# other column goes up or down in metal 1 to the track of its net.
#       row     fingers  width  length  gate  comb   columns
set nmos_rows {
        tail    6        1.50   0.50    VBN   below  {VSS CS VSS CS VSS CS VSS}
        pair    4        1.00   0.15    INP   above  {DP CS DN CS DP}
        sink    4        1.00   0.15    X     above  {X VSS Y VSS X}
        inv1n   1        0.60   0.15    Y     above  {VSS N1}
        inv2n   1        1.50   0.15    N1    above  {VSS N2}
        inv3n   2        2.00   0.15    N2    above  {VSS N3 VSS}
        inv5n   1        1.00   0.15    N2    above  {VSS TB}
        inv4n   2        1.50   0.15    N3    above  {VSS T VSS}
}
set pmos_rows {
        mirrorp 3        4.00   0.35    DP    below  {DP VDD Y VDD}
        mirrorn 3        4.00   0.35    DN    below  {DN VDD X VDD}
        inv1p   1        1.00   0.35    Y     below  {VDD N1}
        inv2p   1        2.50   0.35    N1    below  {VDD N2}
        inv3p   2        3.00   0.35    N2    below  {VDD N3 VDD}
        inv5p   1        1.50   0.35    N2    below  {VDD TB}
        inv4p   6        4.00   0.35    N3    below  {VDD T VDD T VDD T VDD}
}

# The pair's INN gates take a second comb below the diffusion
set pair_low_gates {1 2}

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

set edge        0.30
set rail        0.48
set m2_rail     0.30
set track_vbn   0.240
set track_width 0.26
set track_pitch 0.56
set track_space 0.30
set stub        0.13

set column_n    0.29
set column_p    0.36
set comb        0.33
set comb_space  0.21
set gate_extend $dt::gate_extend
set contact_gap 0.30
set row_gap     0.45

set ndiff_y0    1.36
set comb_lo_y0  0.69
set tap_gap     0.40
set track_clear 0.60

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Inverter NMOS columns are widened so that both rows of an inverter share
# one finger pitch, and its gate and drain stubs meet their PMOS twins.
proc column_width {row} {
    global column_n column_p
    if {[dict get $row fet] eq "p"} {
        return $column_p
    }
    if {[string match inv* [dict get $row name]]} {
        return [expr {$column_p + 0.35 - [dict get $row l]}]
    }
    return $column_n
}

proc row_at {fields fet x} {
    global comb contact_gap
    lassign $fields name nf w l gate side columns
    dt::require {[llength $columns] == $nf + 1} "$name lists [llength $columns] columns for $nf fingers"
    set row [dict create name $name fet $fet nf $nf w $w l $l gate $gate side $side columns $columns]
    set x0 [expr {$x + $comb + $contact_gap}]
    dict set row contact_x [expr {$x + $comb / 2}]
    dict set row x0 $x0
    dict set row x1 [expr {$x0 + [dt::finger_length $l $nf [column_width $row]]}]
    return $row
}

proc rows_named {rows} {
    set named {}
    foreach {name nf w l gate side columns} $rows {
        dict set named $name [list $name $nf $w $l $gate $side $columns]
    }
    return $named
}

# Bias rows left to right on each side, then the inverters with both
# rows of a stage in one column
set nnamed [rows_named $nmos_rows]
set pnamed [rows_named $pmos_rows]
set nrows {}
set prows {}
set x_n $edge
foreach name {tail pair sink} {
    set row [row_at [dict get $nnamed $name] n $x_n]
    lappend nrows $row
    set x_n [expr {[dict get $row x1] + $row_gap}]
}
set x_p $edge
foreach name {mirrorp mirrorn} {
    set row [row_at [dict get $pnamed $name] p $x_p]
    lappend prows $row
    set x_p [expr {[dict get $row x1] + $row_gap}]
}
set x [expr {max($x_n, $x_p)}]
foreach stage {1 2 3 5 4} {
    set nrow [row_at [dict get $nnamed inv${stage}n] n $x]
    set prow [row_at [dict get $pnamed inv${stage}p] p $x]
    lappend nrows $nrow
    lappend prows $prow
    set x [expr {max([dict get $nrow x1], [dict get $prow x1]) + $row_gap}]
}

set width 0.0
foreach row [concat $nrows $prows] {
    set width [expr {max($width, [dict get $row x1] + $edge)}]
}
set width [dt::snap [expr {ceil($width * 20) / 20.0}]]

# Heights: NMOS diffusions share their lower edge, PMOS their upper edge
set n_comb_top 0.0
foreach row $nrows {
    set top [expr {$ndiff_y0 + [dict get $row w] + $gate_extend + $comb_space + $comb}]
    set n_comb_top [expr {max($n_comb_top, $top)}]
}
set p_width_max 0.0
foreach row $prows {
    set p_width_max [expr {max($p_width_max, [dict get $row w])}]
}

# Every column or gate that reaches a track, with the span of its metal 1
set nets {}
proc reach {net x} {
    global nets reach_x
    if {$net ni $nets} {
        lappend nets $net
    }
    lappend reach_x($net) $x
}

foreach row [concat $nrows $prows] {
    set centres {}
    set column [column_width $row]
    for {set i 0} {$i <= [dict get $row nf]} {incr i} {
        set x [expr {[dict get $row x0] + $column / 2.0 + $i * ($column + [dict get $row l])}]
        set net [lindex [dict get $row columns] $i]
        if {$net ni {VSS VDD}} {
            reach $net $x
        }
    }
    if {[dict get $row name] ni {tail pair}} {
        reach [dict get $row gate] [dict get $row contact_x]
    }
}

# Tracks in the order given, a net sharing the track of the net before it
# where their spans are apart
set order {CS X DP DN Y N1 N2 N3 TB T}
foreach net $nets {
    dt::require {$net in $order} "net $net has no track order"
}
set tracks {0}
foreach net $order {
    if {![info exists reach_x($net)]} {
        continue
    }
    set lo [expr {[tcl::mathfunc::min {*}$reach_x($net)] - $dt::via1_reach}]
    set hi [expr {[tcl::mathfunc::max {*}$reach_x($net)] + $dt::via1_reach}]
    set span($net) [list $lo $hi]
    set index [lindex $tracks end]
    while 1 {
        set free 1
        foreach other [array names track_of] {
            if {$track_of($other) != $index} {
                continue
            }
            lassign $span($other) olo ohi
            if {!($hi + $track_space <= $olo || $lo >= $ohi + $track_space)} {
                set free 0
            }
        }
        if {$free} {
            break
        }
        incr index
    }
    set track_of($net) $index
    lappend tracks $index
}
set track_count [expr {[tcl::mathfunc::max {*}$tracks] + 1}]

set track_y0    [expr {$n_comb_top + $track_clear}]
set track_top   [expr {$track_y0 + ($track_count - 1) * $track_pitch}]
set p_comb_y0   [expr {$track_top + $track_clear}]
set pdiff_y1    [expr {$p_comb_y0 + $comb + $comb_space + $gate_extend + $p_width_max}]
set height      [dt::snap [expr {$pdiff_y1 + $tap_gap + 0.52}]]
set pdiff_y1    [expr {$height - 0.52 - $tap_gap}]
foreach net [array names track_of] {
    set track_y($net) [expr {$track_y0 + $track_of($net) * $track_pitch}]
}

set nwell_y0 [expr {$pdiff_y1 - $p_width_max - 0.18}]
dt::require {$nwell_y0 - ($ndiff_y0 + 2.0) >= 0.34} "NMOS diffusion too near the well"

# Metal 1 stubs must stay apart wherever their nets differ
set stubs {}
proc stub_rect {net x0 y0 x1 y1} {
    global stubs
    foreach other $stubs {
        lassign $other onet ox0 oy0 ox1 oy1
        if {$onet eq $net} {
            continue
        }
        if {$x0 < $ox1 + 0.14 && $ox0 < $x1 + 0.14 && $y0 < $oy1 + 0.14 && $oy0 < $y1 + 0.14} {
            lappend ::clashes "$net at [format %.3f $x0] [format %.3f $y0] meets $onet at [format %.3f $ox0] [format %.3f $oy0]"
        }
    }
    lappend stubs [list $net $x0 $y0 $x1 $y1]
    dt::rect metal1 $x0 $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_restore -silent
dt::clear
property generator layout/leaves/dt_restore.tcl

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------

dt::rect metal1 0 0 $width $rail
set tap [dt::tap_column psd psc $edge 0.13 [expr {$width - $edge}] 0.47]
dt::rect mcon {*}$tap
set tap_n_li [lindex $tap 1]

dt::rect metal1 0 [expr {$height - $rail}] $width $height
set tap [dt::tap_column nsd nsc $edge [expr {$height - 0.52}] [expr {$width - $edge}] [expr {$height - 0.18}]]
dt::rect mcon {*}$tap
set tap_p_li [lindex $tap 3]
dt::rect nwell 0 $nwell_y0 $width $height

dt::rect metal2 0 [expr {$track_vbn - $m2_rail / 2}] $width [expr {$track_vbn + $m2_rail / 2}]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One row: fingers, gate comb with its contact, columns to rails or tracks
proc draw_row {row} {
    global ndiff_y0 pdiff_y1 comb comb_space gate_extend comb_lo_y0 \
        tap_n_li tap_p_li track_y stub track_vbn pair_low_gates
    dict with row {}
    set column [column_width $row]
    if {$fet eq "n"} {
        set y0 $ndiff_y0
        set types {nfetlvt ndiff ndc}
    } else {
        set y0 [expr {$pdiff_y1 - $w}]
        set types {pfetlvt pdiff pdc}
    }
    set y1 [expr {$y0 + $w}]
    set centres [dt::finger_row v {*}$types $x0 $y0 $w $l $nf $column]
    set gates [dt::finger_gates $x0 $l $nf $column]

    # Combs beside the diffusion, joined over the contact column
    set hi_y0 [expr {$y1 + $gate_extend + $comb_space}]
    set lo_y1 [expr {$y0 - $gate_extend - $comb_space}]
    set lo_y0 [expr {$lo_y1 - $comb}]
    set upper {}
    set lower {}
    set index 0
    foreach finger $gates {
        if {$name eq "pair" && $index in $pair_low_gates} {
            lappend lower $finger
        } elseif {$side eq "above"} {
            lappend upper $finger
        } else {
            lappend lower $finger
        }
        incr index
    }
    set left [expr {$contact_x - $comb / 2}]
    if {[llength $upper]} {
        dt::rect poly $left $hi_y0 [lindex $upper end 1] [expr {$hi_y0 + $comb}]
        foreach finger $upper {
            dt::rect poly [lindex $finger 0] $y1 [lindex $finger 1] $hi_y0
        }
    }
    if {[llength $lower]} {
        dt::rect poly $left $lo_y0 [lindex $lower end 1] $lo_y1
        foreach finger $lower {
            dt::rect poly [lindex $finger 0] $lo_y1 [lindex $finger 1] $y0
        }
    }

    # Gate contacts
    set hi_y [expr {$hi_y0 + $comb / 2}]
    set lo_y [expr {$lo_y0 + $comb / 2}]
    if {$name eq "tail"} {
        dt::poly_stack $contact_x $lo_y
        dt::rect metal2 [expr {$contact_x - $dt::via1_reach}] $track_vbn [expr {$contact_x + $dt::via1_reach}] $lo_y
    } elseif {$name eq "pair"} {
        dt::poly_stack $contact_x $lo_y
        dt::poly_stack $contact_x $hi_y
        dict set ::pin_at INN [list $contact_x $lo_y]
        dict set ::pin_at INP [list $contact_x $hi_y]
    } elseif {$fet eq "n"} {
        dt::poly_m1 $contact_x $hi_y
        set top $track_y($gate)
        stub_rect $gate [expr {$contact_x - $stub}] [expr {$hi_y - $dt::via1_reach}] \
                        [expr {$contact_x + $stub}] [expr {$top + $dt::via1_reach}]
        dt::via1 $contact_x $top
    } else {
        dt::poly_m1 $contact_x $lo_y
        set bottom $track_y($gate)
        stub_rect $gate [expr {$contact_x - $stub}] [expr {$bottom - $dt::via1_reach}] \
                        [expr {$contact_x + $stub}] [expr {$lo_y + $dt::via1_reach}]
        dt::via1 $contact_x $bottom
    }

    # Columns
    foreach x $centres net $columns {
        if {$net eq "VSS"} {
            dt::rect locali [expr {$x - $dt::contact_half}] $tap_n_li [expr {$x + $dt::contact_half}] $y0
        } elseif {$net eq "VDD"} {
            dt::rect locali [expr {$x - $dt::contact_half}] $y1 [expr {$x + $dt::contact_half}] $tap_p_li
        } else {
            set c0 [expr {$y0 + 0.10}]
            set c1 [expr {$y1 - 0.10}]
            dt::mcon_bar [expr {$x - $dt::contact_half}] $c0 [expr {$x + $dt::contact_half}] $c1
            if {$fet eq "n"} {
                stub_rect $net [expr {$x - $stub}] [expr {$c0 - 0.06}] \
                               [expr {$x + $stub}] [expr {$track_y($net) + $dt::via1_reach}]
            } else {
                stub_rect $net [expr {$x - $stub}] [expr {$track_y($net) - $dt::via1_reach}] \
                               [expr {$x + $stub}] [expr {$c1 + 0.06}]
            }
            dt::via1 $x $track_y($net)
        }
    }
}

set clashes {}
foreach row [concat $nrows $prows] {
    draw_row $row
}
dt::require {[llength $clashes] == 0} "metal 1 clashes: [join $clashes {; }]"

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

set half [expr {$track_width / 2}]
foreach net [lsort [array names track_of]] {
    lassign $span($net) lo hi
    dt::rect metal2 $lo [expr {$track_y($net) - $half}] $hi [expr {$track_y($net) + $half}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pad_pin {name index class x y} {
    dt::pin $name metal2 $index $class signal [expr {$x - $dt::via1_reach}] [expr {$y - $dt::via1_half}] \
        [expr {$x + $dt::via1_reach}] [expr {$y + $dt::via1_half}]
}

pad_pin INP 1 input {*}[dict get $pin_at INP]
pad_pin INN 2 input {*}[dict get $pin_at INN]
foreach {name index} {T 3 TB 4} {
    lassign $span($name) lo hi
    pad_pin $name $index output [expr {($lo + $hi) / 2}] $track_y($name)
}
set rail_half [expr {$m2_rail / 2}]
dt::pin VBN metal2 5 input  signal 0 [expr {$track_vbn - $rail_half}] $edge [expr {$track_vbn + $rail_half}]
dt::pin VDD metal1 6 inout  power  0 [expr {$height - $rail}] $edge $height
dt::pin VSS metal1 7 inout  ground 0 0 $edge $rail

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

set listing {}
foreach net [lsort [array names track_of]] {
    lappend listing "$net [format %.3f $track_y($net)]"
}
puts [format "dt_restore: %.3f x %.3f um, %d tracks: %s" $width $height $track_count [join $listing ", "]]
box values 0 0 0 0
dt::save_fixed dt_restore $target
quit -noprompt
