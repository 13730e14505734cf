# ============================================================================
# combiner.tcl    combiner pair, tail mirror and output load sizing
# ============================================================================

source [file join [file dirname [file normalize [info script]]] mcml.tcl]

namespace eval combiner {
    namespace import ::kit::number ::kit::read_file
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    # Tap current and gate levels
    variable tail         0.8e-3
    variable units        16
    variable taps         7
    variable low_sizing   0.6
    variable low_typical  0.45
    variable ramp         90e-12
    variable signal       0.06

    # Limits
    variable headroom     0.05
    variable off_share    0.01
    variable gate_budget  100e-15
    variable sigma_limit  0.02
    variable tolerance    0.15
    variable window_min   0.06
    variable window_margin 0.02
    variable vpp_floor    0.1
    variable pm_limit     60
    variable ugf_limit    40e6
    variable mono_limit   0.1

    # The kit's vdsat runs at 1.5 to 1.7 over gm/ID for these devices at the
    # 1.3 V corners, below the square-law 2, so 1.6 is taken.
    variable vdsat_gmid   1.6

    # Pair and mirror candidates
    variable pair_length  0.15
    variable pair_fingers 4
    variable pair_widths  {3 3.5 4 4.5 5}
    variable pair_vds     0.35
    variable mirror_lengths {0.5 1 1.2}
    variable mirror_widths  {1 1.65 3 5}
    variable mirror_fingers {1 2 3 4}
    variable mirror_room  0.1

    # Output loads: units of load_finger fingers, main and trim a side, one diode
    variable load_length  0.35
    variable load_finger  5
    variable load_main    3
    variable load_trim    5
    variable load_diode   1
    variable load_most    40
    variable load_vsd     0.35

    # Common-mode loop
    variable bias         2e-6
    variable amp_input    {w 2 l 1 fingers 2}
    variable amp_mirror   {w 2 l 1 fingers 1}
    variable amp_tail     {w 2 l 1 fingers 1}
    variable sense        {w 1 l 10}
    variable cap_sides    {10 15 20 25 30 40}
    variable cap_density  2e-15
    variable ugf_target   10e6

    # Benches
    variable r_load       100
    variable c_out        200e-15
    variable taus         {200 300}
    variable start        0.3e-9
    variable step         1e-12
    variable cm_step      0.02
    variable settle_band  0.02
    variable settle_at    20e-9
    variable settle_stop  400e-9
    variable sweep_low    0.75
    variable sweep_top    0.15
    variable sweep_step   0.01

    variable jobs_limit   3
    variable nfet         nfet_01v8_lvt
    variable pfet         pfet_01v8_lvt
}

# ----------------------------------------------------------------------------
# Corners and levels
# ----------------------------------------------------------------------------

proc combiner::vdd {corner} {
    return [dict get [kit::corner $corner] vdd]
}

proc combiner::numbers {first last} {
    set found {}
    for {set number $first} {$number <= $last} {incr number} {
        lappend found $number
    }
    return $found
}

proc combiner::low_corners {} {
    set found {}
    foreach corner [kit::corner_names] {
        if {[vdd $corner] == 1.3} {
            lappend found $corner
        }
    }
    return $found
}

# The tt runs take the typical pass-device level, every other corner the
# pessimistic one.
proc combiner::low_level {corner} {
    variable low_sizing
    variable low_typical
    return [expr {$corner eq "tt" ? $low_typical : $low_sizing}]
}

# ----------------------------------------------------------------------------
# Table lookups
# ----------------------------------------------------------------------------

namespace eval combiner {
    variable found
    array set found {}
}

# Gate voltage for a current, bisected to 0.1 mV and kept, because the
# candidate loops ask for the same points many times.
proc combiner::vgs_at {device corner w l vds current} {
    variable found
    set key [list $device $corner $w $l $vds $current]
    if {[info exists found($key)]} {
        return $found($key)
    }
    set found($key) [gmid::vgs_carrying $device $corner $w $l $vds $current 1e-4]
    return $found($key)
}

# ----------------------------------------------------------------------------
# Pair by hand
# ----------------------------------------------------------------------------

proc combiner::vdsat {point} {
    variable vdsat_gmid
    return [expr {$vdsat_gmid / [dict get $point gm_id]}]
}

# One side of fingers x finger carries the current with its gate at VDD. The
# tables have the source at the body, so the body effect of the raised
# source is left out (the runs put it near 20 mV at ss_low_hot).
proc combiner::pair_point {corner finger current {low {}}} {
    variable nfet
    variable pair_length
    variable pair_fingers
    variable pair_vds
    if {$low eq ""} {
        set low [low_level $corner]
    }
    set each [expr {$current / $pair_fingers}]
    set vgs [combiner::vgs_at $nfet $corner $finger $pair_length $pair_vds $each]
    set on [gmid::at $nfet $corner $finger $pair_length $vgs $pair_vds]
    set vs [expr {[vdd $corner] - $vgs}]
    set off [mcml::point $nfet $corner $finger $pair_length [expr {$low - $vs}] $pair_vds]
    return [dict create vgs $vgs vs $vs gm_id [dict get $on gm_id] vdsat [vdsat $on] \
        off [expr {[dict get $off id] * $pair_fingers}] \
        off_share [expr {[dict get $off id] * $pair_fingers / $current}] \
        cgg [expr {[dict get $on cgg] * $pair_fingers}] \
        cgd [expr {[dict get $on cgd] * $pair_fingers}] \
        cdb [expr {[dict get $on cdb] * $pair_fingers}]]
}

# ----------------------------------------------------------------------------
# Tail mirror by hand
# ----------------------------------------------------------------------------

proc combiner::mirror_point {corner mirror current vds} {
    variable nfet
    set finger [dict get $mirror w]
    set length [dict get $mirror l]
    set fingers [dict get $mirror fingers]
    set vds [mcml::clip $nfet $corner vds $vds]
    set vgs [combiner::vgs_at $nfet $corner $finger $length $vds [expr {$current / $fingers}]]
    set point [gmid::at $nfet $corner $finger $length $vgs $vds]
    return [dict create vgs $vgs gm_id [dict get $point gm_id] vdsat [vdsat $point]]
}

# Sixteen units against one reference: the outputs average their own
# threshold errors, the reference error reaches all of them.
proc combiner::tail_sigma {gm_id mirror} {
    variable units
    set area [expr {[dict get $mirror w] * [dict get $mirror fingers] * [dict get $mirror l]}]
    set threshold [expr {[dict get [mcml::matching] nfet] / sqrt($area)}]
    return [expr {$gm_id * $threshold * sqrt(1.0 + 1.0 / $units)}]
}

# Checks one mirror against the pair sources of every corner. Returns the
# worst sigma and the least room, or {} when a corner cannot carry it.
proc combiner::mirror_check {mirror sources} {
    variable tail
    variable units
    set unit [expr {$tail / $units}]
    set sigma 0.0
    set room {}
    dict for {corner vs} $sources {
        if {[catch {mirror_point $corner $mirror $unit $vs} point]} {
            return {}
        }
        set sigma [expr {max($sigma, [tail_sigma [dict get $point gm_id] $mirror])}]
        if {[vdd $corner] == 1.3} {
            set margin [expr {$vs - [dict get $point vdsat]}]
            if {$room eq "" || $margin < $room} {
                set room $margin
            }
        }
    }
    return [list $sigma $room]
}

# Smallest mirror unit area that meets the sigma limit and leaves
# mirror_room under the pair source at the 1.3 V corners. Candidates are
# tried in order of area, narrower length first on a tie.
proc combiner::size_mirror {sources} {
    variable mirror_lengths
    variable mirror_widths
    variable mirror_fingers
    variable sigma_limit
    variable mirror_room
    set candidates {}
    foreach length $mirror_lengths {
        foreach finger $mirror_widths {
            foreach fingers $mirror_fingers {
                lappend candidates [list [expr {$finger * $fingers * $length}] $length $finger $fingers]
            }
        }
    }
    foreach candidate [lsort -real -index 0 [lsort -real -index 1 $candidates]] {
        lassign $candidate area length finger fingers
        set mirror [dict create w $finger l $length fingers $fingers]
        set check [mirror_check $mirror $sources]
        if {$check eq ""} {
            continue
        }
        lassign $check sigma room
        if {$sigma <= $sigma_limit && $room >= $mirror_room} {
            return [dict merge $mirror [dict create area $area sigma $sigma room $room]]
        }
    }
    return {}
}

# Pair fingers that keep the off side under off_share at every corner and
# stay inside the gate budget, each with the smallest mirror that fits under
# it. Returns {finger mirror pairs} a candidate.
proc combiner::pair_candidates {} {
    variable pair_widths
    variable tail
    variable off_share
    variable gate_budget
    variable low_sizing
    set found {}
    foreach finger $pair_widths {
        set pairs {}
        foreach corner [kit::corner_names] {
            if {[catch {pair_point $corner $finger $tail $low_sizing} point]} {
                break
            }
            if {[dict get $point off_share] >= $off_share || [dict get $point cgg] > $gate_budget} {
                break
            }
            dict set pairs $corner $point
        }
        if {[dict size $pairs] < [llength [kit::corner_names]]} {
            continue
        }
        set sources [dict map {corner point} $pairs {dict get $point vs}]
        set mirror [size_mirror $sources]
        if {$mirror ne ""} {
            lappend found [list $finger $mirror $pairs]
        }
    }
    if {![llength $found]} {
        error "no pair finger of [join $pair_widths {, }] um has a mirror that fits under it"
    }
    return $found
}

# Largest tail current at a 1.3 V corner for which the off side stays under
# off_share and the mirror keeps the headroom minimum, by bisection.
proc combiner::tail_reach {corner finger mirror} {
    variable units
    variable off_share
    variable headroom
    set fits [list apply {{corner finger mirror current} {
        if {[catch {combiner::pair_point $corner $finger $current $::combiner::low_sizing} pair]} {
            return 0
        }
        if {[dict get $pair off_share] >= $::combiner::off_share} {
            return 0
        }
        if {[catch {combiner::mirror_point $corner $mirror \
                [expr {$current / $::combiner::units}] [dict get $pair vs]} unit]} {
            return 0
        }
        expr {[dict get $pair vs] - [dict get $unit vdsat] >= $::combiner::headroom}
    }} $corner $finger $mirror]
    set low 0.1e-3
    set high 6e-3
    if {![{*}$fits $low]} {
        return 0.0
    }
    if {[{*}$fits $high]} {
        return $high
    }
    while {$high - $low > 1e-6} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$fits $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# ----------------------------------------------------------------------------
# Output loads by hand
# ----------------------------------------------------------------------------

proc combiner::load_fingers {unit} {
    variable load_main
    variable load_trim
    return [expr {($load_main + $load_trim) * $unit}]
}

# Vdsat of one side's loads carrying half the equal-weight current.
proc combiner::load_point {corner unit} {
    variable pfet
    variable load_length
    variable load_finger
    variable load_vsd
    variable tail
    variable taps
    set current [expr {$taps * $tail / 2.0}]
    set each [expr {$current / [load_fingers $unit]}]
    set vsg [combiner::vgs_at $pfet $corner $load_finger $load_length $load_vsd $each]
    set point [gmid::at $pfet $corner $load_finger $load_length $vsg $load_vsd]
    set count [load_fingers $unit]
    return [dict create vsg $vsg gm_id [dict get $point gm_id] vdsat [vdsat $point] \
        gm [expr {[dict get $point gm] * $count}] gds [expr {[dict get $point gds] * $count}] \
        cgg [expr {[dict get $point cgg] * $count}] cdb [expr {[dict get $point cdb] * $count}]]
}

# Common-mode window by hand, as a drop below VDD: the loads need
# signal + headroom + their vdsat above the high output, the pair needs the
# same over its source below the low output. The least room is taken at
# every 1.3 V corner.
proc combiner::hand_window {pairs loads} {
    variable signal
    variable headroom
    set above {}
    set below {}
    dict for {corner load} $loads {
        dict set above $corner [expr {$signal + $headroom + [dict get $load vdsat]}]
    }
    dict for {corner pair} $pairs {
        dict set below $corner [expr {[vdd $corner] - [dict get $pair vs] \
            - [dict get $pair vdsat] - $signal - $headroom}]
    }
    lassign [gmid::worst max $above] top_corner top
    lassign [gmid::worst min $below] bottom_corner bottom
    return [dict create drop_min $top drop_min_corner $top_corner \
        drop_max $bottom drop_max_corner $bottom_corner \
        width [expr {$bottom - $top}] drop [expr {($top + $bottom) / 2.0}]]
}

# Fewest fingers a unit that opens the hand window to window_min.
proc combiner::size_load {pairs} {
    variable load_most
    variable window_min
    for {set unit 1} {$unit <= $load_most} {incr unit} {
        set loads {}
        foreach corner [dict keys $pairs] {
            if {[catch {load_point $corner $unit} load]} {
                break
            }
            dict set loads $corner $load
        }
        if {[dict size $loads] < [dict size $pairs]} {
            continue
        }
        set window [hand_window $pairs $loads]
        if {[dict get $window width] >= $window_min} {
            return [list $unit $loads $window]
        }
    }
    error "the hand window stays under [expr {$window_min * 1e3}] mV\
        with up to $load_most fingers a load unit"
}

# ----------------------------------------------------------------------------
# Common-mode loop by hand
# ----------------------------------------------------------------------------

# Loop gain crosses unity near gm_amp gm_trim / (g_out C_ve), with g_out the
# output conductance of both sides and C_ve the compensation capacitor plus
# the trim gates.
proc combiner::loop_point {corner unit side} {
    variable nfet
    variable bias
    variable amp_input
    variable load_trim
    variable load_main
    variable cap_density
    set load [load_point $corner $unit]
    set each [expr {$bias / 2.0 / [dict get $amp_input fingers]}]
    set input [combiner::vgs_at $nfet $corner [dict get $amp_input w] [dict get $amp_input l] 0.35 $each]
    set gm_amp [expr {[dict get [gmid::at $nfet $corner [dict get $amp_input w] \
        [dict get $amp_input l] $input 0.35] gm] * [dict get $amp_input fingers]}]
    set share [expr {double($load_trim) / ($load_trim + $load_main)}]
    set gm_trim [expr {2 * $share * [dict get $load gm]}]
    set g_out [expr {2 * [dict get $load gds]}]
    set c_ve [expr {$cap_density * $side * $side + 2 * $share * [dict get $load cgg]}]
    set ugf [expr {$gm_amp * $gm_trim / ($g_out * 2 * acos(-1) * $c_ve)}]
    return [dict create gm_amp $gm_amp gm_trim $gm_trim g_out $g_out c_ve $c_ve ugf $ugf]
}

proc combiner::size_cap {unit corners} {
    variable cap_sides
    variable ugf_target
    foreach side $cap_sides {
        set fastest 0.0
        foreach corner $corners {
            set fastest [expr {max($fastest, [dict get [loop_point $corner $unit $side] ugf])}]
        }
        if {$fastest <= $ugf_target} {
            return [list $side $fastest]
        }
    }
    error "no capacitor of [join $cap_sides {, }] um a side brings the hand\
        unity-gain frequency under [expr {$ugf_target / 1e6}] MHz"
}

# ----------------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------------

# A wider pair lowers its own vdsat more than its source rises, so it opens
# the window and shrinks the loads. The pair whose loads need the fewest
# fingers is taken, the narrower one on a tie.
proc combiner::hand {} {
    variable tail
    variable units
    set best {}
    foreach candidate [pair_candidates] {
        lassign $candidate finger mirror pairs
        set low {}
        foreach corner [low_corners] {
            dict set low $corner [dict get $pairs $corner]
        }
        if {[catch {size_load $low} load]} {
            continue
        }
        if {$best eq "" || [lindex $load 0] < [dict get $best unit]} {
            lassign $load unit loads window
            set best [dict create finger $finger mirror $mirror pairs $pairs unit $unit \
                loads $loads window $window]
        }
    }
    if {$best eq ""} {
        error "no pair candidate opens the hand window to\
            [expr {$::combiner::window_min * 1e3}] mV"
    }
    set finger [dict get $best finger]
    set mirror [dict get $best mirror]
    set unit [dict get $best unit]

    set pairs {}
    set sigmas {}
    foreach corner [kit::corner_names] {
        set pair [dict get $best pairs $corner]
        set point [mirror_point $corner $mirror [expr {$tail / $units}] [dict get $pair vs]]
        dict set pair mirror_vdsat [dict get $point vdsat]
        dict set pair mirror_gm_id [dict get $point gm_id]
        dict set pair mirror_room [expr {[dict get $pair vs] - [dict get $point vdsat]}]
        dict set pair sigma [tail_sigma [dict get $point gm_id] $mirror]
        if {[vdd $corner] == 1.3} {
            dict set pair reach [tail_reach $corner $finger $mirror]
        }
        dict set pairs $corner $pair
        dict set sigmas $corner [dict get $pair sigma]
    }
    lassign [gmid::worst max $sigmas] sigma_corner sigma

    lassign [size_cap $unit [kit::corner_names]] side ugf
    set loops {}
    foreach corner [kit::corner_names] {
        dict set loops $corner [loop_point $corner $unit $side]
    }
    return [dict merge $best [dict create pairs $pairs side $side loops $loops \
        sigma $sigma sigma_corner $sigma_corner]]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Finger geometry as in the gm/ID tables, so the runs see the same junctions.
proc combiner::finger {name d g s b model w l} {
    set ad [format %.4g [expr {0.29 * $w}]]
    set pd [format %.4g [expr {2 * ($w + 0.29)}]]
    return "$name $d $g $s $b sky130_fd_pr__$model w=$w l=$l ad=$ad as=$ad pd=$pd ps=$pd"
}

proc combiner::fingers {prefix count d g s b model w l} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [finger $prefix$index $d $g $s $b $model $w $l]
    }
    return $lines
}

proc combiner::cells {hand} {
    variable nfet
    variable pfet
    variable pair_length
    variable pair_fingers
    variable units
    variable taps
    variable load_length
    variable load_finger
    variable load_main
    variable load_trim
    variable load_diode
    variable amp_input
    variable amp_mirror
    variable amp_tail
    variable sense
    variable script

    set finger [dict get $hand finger]
    set mirror [dict get $hand mirror]
    set unit [dict get $hand unit]
    set side [dict get $hand side]
    set lines [list "* combiner cells: dt_pair, dt_mirror_unit, dt_mirror_16, dt_outload" \
        "* generator  sizing/[file tail $script]" ""]

    lappend lines "* ==========================================================================" \
        "* Pair: C side drains on DC, CB side on DCB" \
        "* ==========================================================================" "" \
        ".subckt dt_pair DC DCB C CB TAIL VSS"
    lappend lines {*}[fingers XA $pair_fingers DC C TAIL VSS $nfet $finger $pair_length]
    lappend lines {*}[fingers XB $pair_fingers DCB CB TAIL VSS $nfet $finger $pair_length]
    lappend lines ".ends dt_pair" ""

    lappend lines "* ==========================================================================" \
        "* Tail mirror" \
        "* ==========================================================================" "" \
        ".subckt dt_mirror_unit D G VSS"
    lappend lines {*}[fingers XU [dict get $mirror fingers] D G VSS VSS $nfet \
        [dict get $mirror w] [dict get $mirror l]]
    lappend lines ".ends dt_mirror_unit" "" ".subckt dt_mirror_16 OUT IN VSS" "XR IN IN VSS dt_mirror_unit"
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines "XO$index OUT IN VSS dt_mirror_unit"
    }
    lappend lines ".ends dt_mirror_16" ""

    set gates [lmap index [numbers 1 $taps] {string cat G $index}]
    lappend lines "* ==========================================================================" \
        "* Output loads and common-mode loop" \
        "* ==========================================================================" "" \
        "* VCMS and CMIN are joined by one strap in the block, so a loop-gain bench" \
        "* can break the loop between them." \
        ".subckt dt_outload OUTP OUTN VCM VCMS CMIN IB [join $gates] VDD VSS" "" \
        "* copy of the summed tap current, one mirror unit on each gate line"
    foreach gate $gates index [numbers 1 $taps] {
        lappend lines "XC$index VBL $gate VSS dt_mirror_unit"
    }
    lappend lines "" "* diode and main loads"
    lappend lines {*}[fingers XD [expr {$load_diode * $unit}] VBL VBL VDD VDD $pfet $load_finger $load_length]
    lappend lines {*}[fingers XMP [expr {$load_main * $unit}] OUTP VBL VDD VDD $pfet $load_finger $load_length]
    lappend lines {*}[fingers XMN [expr {$load_main * $unit}] OUTN VBL VDD VDD $pfet $load_finger $load_length]
    lappend lines "" "* trim loads"
    lappend lines {*}[fingers XTP [expr {$load_trim * $unit}] OUTP VE VDD VDD $pfet $load_finger $load_length]
    lappend lines {*}[fingers XTN [expr {$load_trim * $unit}] OUTN VE VDD VDD $pfet $load_finger $load_length]
    lappend lines "" "* common-mode sense" \
        "XRP OUTP VCMS VSS sky130_fd_pr__res_xhigh_po w=[dict get $sense w] l=[dict get $sense l]" \
        "XRN OUTN VCMS VSS sky130_fd_pr__res_xhigh_po w=[dict get $sense w] l=[dict get $sense l]"
    lappend lines "" "* error amplifier"
    lappend lines {*}[fingers XIS [dict get $amp_input fingers] NA CMIN NT VSS $nfet \
        [dict get $amp_input w] [dict get $amp_input l]]
    lappend lines {*}[fingers XIR [dict get $amp_input fingers] VE VCM NT VSS $nfet \
        [dict get $amp_input w] [dict get $amp_input l]]
    lappend lines {*}[fingers XLD [dict get $amp_mirror fingers] NA NA VDD VDD $pfet \
        [dict get $amp_mirror w] [dict get $amp_mirror l]]
    lappend lines {*}[fingers XLO [dict get $amp_mirror fingers] VE NA VDD VDD $pfet \
        [dict get $amp_mirror w] [dict get $amp_mirror l]]
    lappend lines {*}[fingers XT [dict get $amp_tail fingers] NT IB VSS VSS $nfet \
        [dict get $amp_tail w] [dict get $amp_tail l]]
    lappend lines {*}[fingers XB [dict get $amp_tail fingers] IB IB VSS VSS $nfet \
        [dict get $amp_tail w] [dict get $amp_tail l]]
    lappend lines "" "* compensation" "XCC VDD VE sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    lappend lines ".ends dt_outload" ""
    return "[join $lines \n]\n"
}

# Device rows of the cells: cell, instance, device, w, l, fingers.
proc combiner::size_rows {hand} {
    variable nfet
    variable pfet
    variable pair_length
    variable pair_fingers
    variable taps
    variable load_length
    variable load_finger
    variable load_main
    variable load_trim
    variable load_diode
    variable amp_input
    variable amp_mirror
    variable amp_tail
    variable sense
    set mirror [dict get $hand mirror]
    set unit [dict get $hand unit]
    set side [dict get $hand side]
    set rows {}
    foreach {cell instance model w l count} [list \
        dt_pair        XA  $nfet [dict get $hand finger] $pair_length $pair_fingers \
        dt_pair        XB  $nfet [dict get $hand finger] $pair_length $pair_fingers \
        dt_mirror_unit XU  $nfet [dict get $mirror w] [dict get $mirror l] [dict get $mirror fingers] \
        dt_mirror_16   XR  dt_mirror_unit - - 1 \
        dt_mirror_16   XO  dt_mirror_unit - - 16 \
        dt_outload     XC  dt_mirror_unit - - $taps \
        dt_outload     XD  $pfet $load_finger $load_length [expr {$load_diode * $unit}] \
        dt_outload     XMP $pfet $load_finger $load_length [expr {$load_main * $unit}] \
        dt_outload     XMN $pfet $load_finger $load_length [expr {$load_main * $unit}] \
        dt_outload     XTP $pfet $load_finger $load_length [expr {$load_trim * $unit}] \
        dt_outload     XTN $pfet $load_finger $load_length [expr {$load_trim * $unit}] \
        dt_outload     XRP res_xhigh_po [dict get $sense w] [dict get $sense l] 1 \
        dt_outload     XRN res_xhigh_po [dict get $sense w] [dict get $sense l] 1 \
        dt_outload     XIS $nfet [dict get $amp_input w] [dict get $amp_input l] [dict get $amp_input fingers] \
        dt_outload     XIR $nfet [dict get $amp_input w] [dict get $amp_input l] [dict get $amp_input fingers] \
        dt_outload     XLD $pfet [dict get $amp_mirror w] [dict get $amp_mirror l] [dict get $amp_mirror fingers] \
        dt_outload     XLO $pfet [dict get $amp_mirror w] [dict get $amp_mirror l] [dict get $amp_mirror fingers] \
        dt_outload     XT  $nfet [dict get $amp_tail w] [dict get $amp_tail l] [dict get $amp_tail fingers] \
        dt_outload     XB  $nfet [dict get $amp_tail w] [dict get $amp_tail l] [dict get $amp_tail fingers] \
        dt_outload     XCC cap_mim_m3_1 $side $side 1] {
        if {[string match dt_* $model]} {
            set device $model
        } else {
            set device sky130_fd_pr__$model
        }
        lappend rows [dict create cell $cell instance $instance device $device w $w l $l fingers $count]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# The reference sits a fixed drop below VDD: the hand window's middle until
# the window runs have set it.
proc combiner::target {hand corner} {
    if {[dict exists $hand drop]} {
        set drop [dict get $hand drop]
    } else {
        set drop [dict get $hand window drop]
    }
    return [format %.4f [expr {[vdd $corner] - $drop}]]
}

proc combiner::device {path figure {model nfet_01v8_lvt}} {
    return "@m.$path.msky130_fd_pr__$model\[$figure\]"
}

proc combiner::echo {names} {
    return [lmap name $names {string cat "echo \"value $name = \$&$name\""}]
}

proc combiner::bench {title corner hand cells} {
    variable bias
    return [list "* $title at $corner" [kit::header $corner] ".include $cells" "" \
        "* supplies, reference and bias" \
        "vdd vdd 0 {vdd}" \
        "vcm vcm0 0 [target $hand $corner]" \
        "vstep vcm vcm0 dc 0" \
        "ib vdd ib $bias" ""]
}

# Odd taps are straight (C side on OUTP), even taps crossed. The tail runs
# through a 0 V source so its current can be read.
proc combiner::tap {number c cb} {
    variable tail
    variable units
    if {$number % 2} {
        set drains "outp outn"
    } else {
        set drains "outn outp"
    }
    return [list "ii$number vdd in$number [expr {$tail / $units}]" \
        "xm$number mt$number in$number 0 dt_mirror_16" \
        "vt$number mt$number t$number 0" \
        "xp$number $drains $c $cb t$number 0 dt_pair"]
}

proc combiner::outload {active cmin} {
    variable taps
    set gates {}
    for {set number 1} {$number <= $taps} {incr number} {
        lappend gates [expr {$number in $active ? "in$number" : 0}]
    }
    return [list "xo outp outn vcm vcms $cmin ib [join $gates] vdd 0 dt_outload"]
}

proc combiner::loads {} {
    variable r_load
    variable c_out
    return [list "rl outp outn $r_load" "cp outp 0 $c_out" "cn outn 0 $c_out"]
}

# Equal-weight train at rest: every C gate low, every CB gate at VDD.
proc combiner::rest {corner} {
    variable taps
    set lines [list "vlow low 0 [low_level $corner]"]
    for {set number 1} {$number <= $taps} {incr number} {
        lappend lines {*}[tap $number low vdd]
    }
    return $lines
}

proc combiner::dc_names {} {
    variable taps
    set names {cm_level vdiff i_outload i_loads i_trim ve vbl}
    for {set number 1} {$number <= $taps} {incr number} {
        lappend names vs$number itail$number ioff$number
    }
    return $names
}

proc combiner::margin_names {} {
    variable taps
    set names {}
    for {set number 1} {$number <= $taps} {incr number} {
        lappend names pair$number
    }
    for {set number 1} {$number <= $taps} {incr number} {
        lappend names mirror$number
    }
    return [concat $names {load_mp load_mn load_tp load_tn}]
}

# Window: the reference swept with the differential output forced to plus
# and minus twice the signal through a source that a large resistor keeps
# out of the circuit until it is altered.
proc combiner::deck_window {corner hand cells} {
    variable taps
    variable signal
    variable sweep_low
    variable sweep_top
    variable sweep_step
    variable pfet
    set lines [bench "combiner window, equal-weight train" $corner $hand $cells]
    lappend lines {*}[rest $corner] {*}[outload [numbers 1 $taps] vcms] {*}[loads] \
        "vsig outp sig dc [expr {2 * $signal}]" "rsig sig outn 1e12" ""

    set margins {}
    for {set number 1} {$number <= $taps} {incr number} {
        lappend margins pair$number "[device xp$number.xb1 vds] - [device xp$number.xb1 vdsat]"
    }
    for {set number 1} {$number <= $taps} {incr number} {
        lappend margins mirror$number "[device xm$number.xo1.xu1 vds] - [device xm$number.xo1.xu1 vdsat]"
    }
    foreach {name path} {load_mp xo.xmp1 load_mn xo.xmn1 load_tp xo.xtp1 load_tn xo.xtn1} {
        lappend margins $name "abs([device $path vds $pfet]) - abs([device $path vdsat $pfet])"
    }
    set saved {}
    foreach {name expression} $margins {
        foreach vector [regexp -all -inline {@[^\]]+\]} $expression] {
            lappend saved $vector
        }
    }

    set vdd [vdd $corner]
    set sweep "dc vcm [format %.4f [expr {$vdd - $sweep_low}]] [format %.4f [expr {$vdd - $sweep_top}]]\
        $sweep_step"
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "save all [join $saved]" \
        "alter rsig = 1e-3"
    foreach {file value} [list window_pos.txt [expr {2 * $signal}] window_neg.txt [expr {-2 * $signal}]] {
        lappend lines "alter vsig dc = $value" $sweep "let cm = (v(outp) + v(outn)) / 2"
        foreach {name expression} $margins {
            lappend lines "let $name = $expression"
        }
        lappend lines "wrdata $file cm [join [margin_names]]"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# DC: operating point of the equal-weight train, then a reference step for
# the settling.
proc combiner::deck_dc {corner hand cells} {
    variable taps
    variable pair_fingers
    variable load_main
    variable load_trim
    variable load_diode
    variable bias
    variable cm_step
    variable settle_at
    variable settle_stop
    variable pfet
    set unit [dict get $hand unit]
    set lines [bench "combiner DC, equal-weight train" $corner $hand $cells]
    lset lines end-2 "vstep vcm vcm0 dc 0 pwl(0 0 $settle_at 0 [expr {$settle_at + 1e-10}] $cm_step)"
    lappend lines {*}[rest $corner] {*}[outload [numbers 1 $taps] vcms] {*}[loads] ""

    set mains [expr {2 * $load_main * $unit}]
    set trims [expr {2 * $load_trim * $unit}]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" op \
        "let cm_level = (v(outp) + v(outn)) / 2" \
        "let vdiff = v(outp) - v(outn)" \
        "let i_loads = $mains * abs([device xo.xmp1 id $pfet]) + $trims * abs([device xo.xtp1 id $pfet])" \
        "let i_trim = $trims * abs([device xo.xtp1 id $pfet])" \
        "let i_outload = [expr {$load_diode * $unit}] * abs([device xo.xd1 id $pfet])\
            + abs([device xo.xld1 id $pfet]) * 2 + $bias" \
        "let ve = v(xo.ve)" \
        "let vbl = v(xo.vbl)"
    for {set number 1} {$number <= $taps} {incr number} {
        lappend lines "let vs$number = v(t$number)" "let itail$number = i(vt$number)" \
            "let ioff$number = $pair_fingers * [device xp$number.xa1 id]"
    }
    lappend lines {*}[echo [dc_names]]
    lappend lines "tran 1n $settle_stop" "let cm = (v(outp) + v(outn)) / 2" "wrdata settle.txt cm" .endc .end
    return "[join $lines \n]\n"
}

# One straight pair, C rising at start for tau.
proc combiner::gate_pulses {corner suffix at tau} {
    variable ramp
    set rise [expr {$ramp / 0.8}]
    set width [expr {$tau - $rise}]
    set low [low_level $corner]
    return [list "vc$suffix c$suffix 0 pulse($low {vdd} $at $rise $rise $width 100n)" \
        "vcb$suffix cb$suffix 0 pulse({vdd} $low $at $rise $rise $width 100n)"]
}

proc combiner::deck_eta {corner hand cells tau} {
    variable start
    variable step
    set seconds [expr {$tau * 1e-12}]
    set lines [bench "combiner eta, one straight pair, tau $tau ps" $corner $hand $cells]
    lappend lines {*}[gate_pulses $corner 1 $start $seconds] {*}[tap 1 c1 cb1] \
        {*}[outload 1 vcms] {*}[loads] ""
    set stop [expr {$start + 2 * $seconds + 0.3e-9}]
    lappend lines .control "tran $step $stop" \
        "let vd = v(outp) - v(outn)" \
        "let vg = v(c1) - v(cb1)" \
        "meas tran t_on when vg=0 rise=1" \
        "meas tran t_off when vg=0 fall=1" \
        "let t_mid = (t_on + t_off) / 2" \
        "let slot = t_off - t_on" \
        "meas tran v_rest find vd at=[expr {$start - 10e-12}]" \
        "meas tran v_mid find vd at=\$&t_mid" \
        "meas tran i_tail find i(vt1) at=[expr {$start - 10e-12}]" \
        "meas tran cm_rest find v(vcms) at=[expr {$start - 10e-12}]"
    lappend lines {*}[echo {t_on t_off t_mid slot v_rest v_mid i_tail cm_rest}] .endc .end
    return "[join $lines \n]\n"
}

# Pair 4 crossed in slot 4, pair 5 straight in slot 5.
proc combiner::deck_mono {corner hand cells tau} {
    variable start
    variable step
    set seconds [expr {$tau * 1e-12}]
    set lines [bench "combiner monocycle, pairs 4 and 5, tau $tau ps" $corner $hand $cells]
    lappend lines {*}[gate_pulses $corner 4 $start $seconds] \
        {*}[gate_pulses $corner 5 [expr {$start + $seconds}] $seconds] \
        {*}[tap 4 c4 cb4] {*}[tap 5 c5 cb5] {*}[outload {4 5} vcms] {*}[loads] ""
    set stop [expr {$start + 3 * $seconds + 0.3e-9}]
    lappend lines .control "tran $step $stop" "let vd = v(outp) - v(outn)"
    foreach number {4 5} {
        lappend lines "let vg$number = v(c$number) - v(cb$number)" \
            "meas tran t_on$number when vg$number=0 rise=1" \
            "meas tran t_off$number when vg$number=0 fall=1" \
            "let t_mid$number = (t_on$number + t_off$number) / 2" \
            "meas tran v_mid$number find vd at=\$&t_mid$number"
    }
    lappend lines "meas tran v_rest find vd at=[expr {$start - 10e-12}]" \
        "meas tran i_tail find i(vt4) at=[expr {$start - 10e-12}]" \
        "let vpp = v_mid4 - v_mid5"
    lappend lines {*}[echo {t_mid4 t_mid5 v_mid4 v_mid5 v_rest i_tail vpp}] .endc .end
    return "[join $lines \n]\n"
}

# The loop is broken between VCMS and CMIN by a large inductor, and the test
# signal enters CMIN through a large capacitor. The loop gain is
# -v(vcms)/v(cmin), so a negative-feedback loop starts near 0 degrees.
proc combiner::deck_ac {corner hand cells} {
    variable taps
    set lines [bench "combiner common-mode loop gain" $corner $hand $cells]
    lappend lines {*}[rest $corner] {*}[outload [numbers 1 $taps] cmin] {*}[loads] \
        "lbreak vcms cmin 1e6" "cbreak cmin inj 1" "vinj inj 0 dc 0 ac 1" ""
    lappend lines .control op "ac dec 40 1e3 1e10" \
        "let loop = -v(vcms) / v(cmin)" \
        "let loop_db = db(loop)" \
        "let loop_ph = cph(loop) * 180 / pi" \
        "meas ac gain_db find loop_db at=1e3" \
        "meas ac phase_dc find loop_ph at=1e3" \
        "meas ac ugf when loop_db=0 fall=1" \
        "meas ac phase_ugf find loop_ph at=\$&ugf" \
        "let pm = 180 + phase_ugf"
    lappend lines {*}[echo {gain_db phase_dc ugf phase_ugf pm}] .endc .end
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

proc combiner::parse {text names} {
    return [kit::values $text $names {value\s+}]
}

# Reads a wrdata file written with one scale column and vector names. Every
# row must hold a number in every column.
proc combiner::read_columns {path names} {
    if {[catch {read_file $path} text]} {
        error "no data file $path"
    }
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$header eq ""} {
            set header $fields
            if {[lrange $header 1 end] ne $names} {
                error "$path: columns are '[join [lrange $header 1 end]]', expected '[join $names]'"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields, expected [llength $header]"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$path line $number: not a number: '$field'"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows, expected a sweep"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Edges of the common-mode window on a sweep of {cm margin} points in rising
# order: the run of points with margin >= 0 around the largest margin, each
# edge interpolated to the zero crossing. An edge at the end of the sweep is
# marked open.
proc combiner::window_edges {points} {
    if {[llength $points] < 2} {
        error "window needs at least two sweep points"
    }
    set best {}
    set index 0
    foreach point $points {
        lassign $point cm margin
        if {![number $cm] || ![number $margin]} {
            error "window point is not a number: '$point'"
        }
        if {$best eq "" || $margin > $best_margin} {
            set best $index
            set best_margin $margin
        }
        incr index
    }
    if {$best_margin < 0} {
        return [dict create closed 1 low {} high {} low_open 0 high_open 0 best $best_margin]
    }
    set edges {}
    foreach direction {-1 1} {
        set index $best
        while {1} {
            set next [expr {$index + $direction}]
            if {$next < 0 || $next >= [llength $points]} {
                lappend edges [lindex $points $index 0] 1
                break
            }
            lassign [lindex $points $next] cm_next margin_next
            if {$margin_next < 0} {
                lassign [lindex $points $index] cm margin
                set fraction [expr {$margin / ($margin - $margin_next)}]
                lappend edges [expr {$cm + $fraction * ($cm_next - $cm)}] 0
                break
            }
            set index $next
        }
    }
    lassign $edges low low_open high high_open
    return [dict create closed 0 low $low high $high low_open $low_open high_open $high_open \
        best $best_margin]
}

proc combiner::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    for {set index 1} {$index < $count} {incr index} {
        set right [lindex $xs $index]
        if {$x <= $right} {
            set left [lindex $xs [expr {$index - 1}]]
            set low [lindex $ys [expr {$index - 1}]]
            set high [lindex $ys $index]
            return [expr {$low + ($x - $left) / ($right - $left) * ($high - $low)}]
        }
    }
    return [lindex $ys end]
}

# Combines the two signs of the sweep: for each reference point, the least
# margin of each group and the mean common mode. Returns the window and the
# group margins at the reference the loop holds.
proc combiner::window {positive negative reference} {
    variable headroom
    set names [margin_names]
    if {[llength $positive] != [llength $negative]} {
        error "the two window sweeps differ in length"
    }
    set points {}
    set scale {}
    set groups {pair {} mirror {} load {}}
    foreach up $positive down $negative {
        if {abs([lindex $up 0] - [lindex $down 0]) > 1e-9} {
            error "the two window sweeps differ at [lindex $up 0] V"
        }
        lappend scale [lindex $up 0]
        set least {pair {} mirror {} load {}}
        foreach name $names a [lrange $up 2 end] b [lrange $down 2 end] {
            regexp {^(pair|mirror|load)} $name -> group
            set value [expr {min($a, $b)}]
            set old [dict get $least $group]
            dict set least $group [expr {$old eq "" ? $value : min($old, $value)}]
        }
        dict for {group value} $least {
            dict lappend groups $group $value
        }
        set margin [expr {min([dict get $least pair], [dict get $least mirror], \
            [dict get $least load]) - $headroom}]
        lappend points [list [expr {([lindex $up 1] + [lindex $down 1]) / 2.0}] $margin]
    }
    set result [window_edges $points]
    dict for {group values} $groups {
        dict set result headroom_$group [interpolate $scale $values $reference]
    }
    return $result
}

# Time from the reference step until the common mode stays within the band
# around its final value.
proc combiner::settling {rows at step band} {
    set initial {}
    foreach row $rows {
        if {[lindex $row 0] <= $at} {
            set initial [lindex $row 1]
        }
    }
    if {$initial eq ""} {
        error "no common-mode sample before the reference step"
    }
    set final [lindex $rows end 1]
    set moved [expr {$final - $initial}]
    if {abs($moved) < abs($step) / 2.0} {
        error "the common mode moved [format %.3g [expr {$moved * 1e3}]] mV\
            for a [format %.3g [expr {$step * 1e3}]] mV reference step"
    }
    set limit [expr {$band * abs($moved)}]
    set last $at
    foreach row $rows {
        lassign $row time value
        if {$time > $at && abs($value - $final) > $limit} {
            set last $time
        }
    }
    return [expr {$last - $at}]
}

proc combiner::figures_dc {text folder} {
    variable cm_step
    variable settle_band
    variable settle_at
    variable taps
    variable tail
    set values [parse $text [dc_names]]
    set settle [settling [read_columns [file join $folder settle.txt] cm] $settle_at $cm_step $settle_band]
    set sources {}
    set currents {}
    set offs {}
    for {set number 1} {$number <= $taps} {incr number} {
        lappend sources [dict get $values vs$number]
        lappend currents [expr {abs([dict get $values itail$number])}]
        lappend offs [expr {[dict get $values ioff$number] / abs([dict get $values itail$number])}]
    }
    return [dict create \
        cm_level   [dict get $values cm_level] \
        vdiff      [dict get $values vdiff] \
        outload    [dict get $values i_outload] \
        loads      [dict get $values i_loads] \
        trim_share [expr {[dict get $values i_trim] / [dict get $values i_loads]}] \
        ve         [dict get $values ve] \
        vbl        [dict get $values vbl] \
        vs_min     [tcl::mathfunc::min {*}$sources] \
        vs_max     [tcl::mathfunc::max {*}$sources] \
        itail_min  [tcl::mathfunc::min {*}$currents] \
        off_share  [tcl::mathfunc::max {*}$offs] \
        settle     $settle]
}

proc combiner::read_window {folder} {
    set names [concat cm [margin_names]]
    return [list [read_columns [file join $folder window_pos.txt] $names] \
        [read_columns [file join $folder window_neg.txt] $names]]
}

# The reference drop below VDD at the middle of the window that every 1.3 V
# corner run shares. Returns {drop low high}; a closed or empty window
# leaves the hand drop in place.
proc combiner::choose_drop {windows hand} {
    set lows {}
    set highs {}
    dict for {corner window} $windows {
        if {[vdd $corner] != 1.3} {
            continue
        }
        if {[dict get $window closed]} {
            return [list [dict get $hand window drop] {} {}]
        }
        dict set lows $corner [dict get $window low]
        dict set highs $corner [dict get $window high]
    }
    if {![dict size $lows]} {
        return [list [dict get $hand window drop] {} {}]
    }
    lassign [gmid::worst max $lows] low_corner low
    lassign [gmid::worst min $highs] high_corner high
    if {$low >= $high} {
        return [list [dict get $hand window drop] $low $high]
    }
    return [list [format %.4f [expr {1.3 - ($low + $high) / 2.0}]] $low $high]
}

# A straight pair whose C gate rises pulls OUTP down, so OUTP - OUTN falls
# and eta comes out positive.
proc combiner::figures_eta {text tau} {
    variable r_load
    set values [parse $text {t_on t_off t_mid slot v_rest v_mid i_tail cm_rest}]
    set slot [dict get $values slot]
    if {abs($slot - $tau * 1e-12) > 5e-12} {
        error "slot is [format %.4g [expr {$slot * 1e12}]] ps, expected $tau ps"
    }
    set current [expr {abs([dict get $values i_tail])}]
    set step [expr {[dict get $values v_mid] - [dict get $values v_rest]}]
    return [dict create step $step itail $current eta [expr {-$step / ($current * $r_load)}] \
        cm [dict get $values cm_rest]]
}

proc combiner::figures_mono {text} {
    set values [parse $text {t_mid4 t_mid5 v_mid4 v_mid5 v_rest i_tail vpp}]
    return [dict create vpp [dict get $values vpp] v4 [dict get $values v_mid4] \
        v5 [dict get $values v_mid5] itail [expr {abs([dict get $values i_tail])}]]
}

proc combiner::figures_ac {text} {
    set values [parse $text {gain_db phase_dc ugf phase_ugf pm}]
    if {abs([dict get $values phase_dc]) > 45} {
        error "loop phase at 1 kHz is [format %.1f [dict get $values phase_dc]] degrees,\
            so the loop is not negative feedback"
    }
    return [dict create gain_db [dict get $values gain_db] ugf [dict get $values ugf] \
        pm [dict get $values pm]]
}

# ----------------------------------------------------------------------------
# Limits and picks
# ----------------------------------------------------------------------------

# Flags of one corner row. Headroom and window limits apply at 1.3 V only.
proc combiner::flags {row} {
    variable off_share
    variable headroom
    variable window_margin
    variable vpp_floor
    variable pm_limit
    variable ugf_limit
    foreach key {vdd off_share eta_200 eta_300 vpp_200 vpp_300 pm ugf} {
        if {![dict exists $row $key] || ![number [dict get $row $key]]} {
            error "row has no number in column '$key'"
        }
    }
    set flags {}
    if {[dict get $row off_share] >= $off_share} {
        lappend flags off_current
    }
    if {[dict get $row vdd] == 1.3} {
        foreach group {pair mirror load} {
            set value [dict get $row headroom_$group]
            if {![number $value] || $value < $headroom} {
                lappend flags headroom_$group
            }
        }
        if {[dict get $row closed]
                || [dict get $row target] - [dict get $row cm_low] < $window_margin
                || [dict get $row cm_high] - [dict get $row target] < $window_margin} {
            lappend flags window
        }
    }
    foreach tau {200 300} {
        if {[dict get $row eta_$tau] <= 0} {
            lappend flags eta_sign_$tau
        }
        if {[dict get $row vpp_$tau] < $vpp_floor} {
            lappend flags vpp_low_$tau
        }
        if {[dict exists $row cm_eta_$tau]
                && abs([dict get $row cm_eta_$tau] - [dict get $row target]) > $window_margin} {
            lappend flags cm_eta_$tau
        }
    }
    if {[dict get $row pm] < $pm_limit} {
        lappend flags pm_low
    }
    if {[dict get $row ugf] > $ugf_limit} {
        lappend flags ugf_high
    }
    return $flags
}

# The monocycle run against its estimate, as a fraction.
proc combiner::mono_miss {run estimate} {
    if {![number $run] || ![number $estimate] || $estimate <= 0} {
        error "monocycle figures must be numbers with a positive estimate: '$run', '$estimate'"
    }
    return [expr {$run / $estimate - 1.0}]
}

proc combiner::mono_off {run estimate} {
    variable mono_limit
    return [expr {abs([mono_miss $run $estimate]) > $mono_limit}]
}

# The corner with the smallest monocycle estimate at either width.
proc combiner::worst_corner {rows} {
    set least {}
    foreach row $rows {
        dict set row vpp_least [expr {min([dict get $row vpp_200], [dict get $row vpp_300])}]
        lappend least $row
    }
    return [dict get [mcml::pick min $least vpp_least] corner]
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

proc combiner::scaled {value factor {digits 4}} {
    if {$value eq ""} {
        return -
    }
    return [format %.${digits}g [expr {$value * $factor}]]
}

proc combiner::header {title} {
    variable script
    return [kit::heading $title $script]
}

# One report row a corner from the hand figures and the runs.
proc combiner::corner_row {corner hand dc etas ac} {
    variable r_load
    variable tail
    set pair [dict get $hand pairs $corner]
    set row [dict create corner $corner vdd [vdd $corner] vlow [low_level $corner] \
        target [target $hand $corner] pair $pair]
    set row [dict merge $row $dc]
    dict set row cm_low [dict get $dc low]
    dict set row cm_high [dict get $dc high]
    foreach tau {200 300} {
        set eta [dict get $etas $tau]
        dict set row eta_$tau [dict get $eta eta]
        dict set row step_$tau [dict get $eta step]
        dict set row itail_$tau [dict get $eta itail]
        dict set row vpp_$tau [expr {2 * [dict get $eta eta] * [dict get $eta itail] * $r_load}]
        dict set row cm_eta_$tau [dict get $eta cm]
    }
    dict set row gain_db [dict get $ac gain_db]
    dict set row ugf [dict get $ac ugf]
    dict set row pm [dict get $ac pm]
    dict set row flags [flags $row]
    return $row
}

proc combiner::report_lines {rows} {
    set lines {}
    foreach row $rows {
        set pair [dict get $row pair]
        set flags [dict get $row flags]
        lappend lines [dict create \
            corner        [dict get $row corner] \
            vdd           [dict get $row vdd] \
            vlow          [dict get $row vlow] \
            target_v      [dict get $row target] \
            cm_level_v    [format %.4f [dict get $row cm_level]] \
            cm_low_v      [scaled [dict get $row cm_low] 1] \
            cm_high_v     [scaled [dict get $row cm_high] 1] \
            headroom_pair_v   [format %.4f [dict get $row headroom_pair]] \
            headroom_mirror_v [format %.4f [dict get $row headroom_mirror]] \
            headroom_load_v   [format %.4f [dict get $row headroom_load]] \
            vs_hand_v     [format %.4f [dict get $pair vs]] \
            vs_sim_v      [format %.4f [dict get $row vs_min]] \
            vgs_hand_v    [format %.4f [dict get $pair vgs]] \
            pair_gm_id    [format %.3f [dict get $pair gm_id]] \
            mirror_gm_id  [format %.3f [dict get $pair mirror_gm_id]] \
            mirror_room_v [format %.4f [dict get $pair mirror_room]] \
            off_hand_pct  [scaled [dict get $pair off_share] 100 3] \
            off_sim_pct   [scaled [dict get $row off_share] 100 3] \
            gate_cap_ff   [scaled [dict get $pair cgg] 1e15 3] \
            itail_ua      [scaled [dict get $row itail_min] 1e6] \
            step_200_mv   [scaled [dict get $row step_200] 1e3] \
            step_300_mv   [scaled [dict get $row step_300] 1e3] \
            eta_200       [format %.4f [dict get $row eta_200]] \
            eta_300       [format %.4f [dict get $row eta_300]] \
            cm_eta_200_v  [format %.4f [dict get $row cm_eta_200]] \
            cm_eta_300_v  [format %.4f [dict get $row cm_eta_300]] \
            vpp_200_mv    [scaled [dict get $row vpp_200] 1e3] \
            vpp_300_mv    [scaled [dict get $row vpp_300] 1e3] \
            cm_gain_db    [format %.2f [dict get $row gain_db]] \
            cm_bw_mhz     [scaled [dict get $row ugf] 1e-6] \
            cm_pm_deg     [format %.2f [dict get $row pm]] \
            settle_ns     [scaled [dict get $row settle] 1e9] \
            outload_ma    [scaled [dict get $row outload] 1e3] \
            trim_pct      [scaled [dict get $row trim_share] 100 3] \
            flag          [expr {[llength $flags] ? [join $flags ,] : "ok"}]]
    }
    return $lines
}

proc combiner::report_columns {} {
    return {corner vdd vlow target_v cm_level_v cm_low_v cm_high_v headroom_pair_v
        headroom_mirror_v headroom_load_v vs_hand_v vs_sim_v vgs_hand_v pair_gm_id mirror_gm_id
        mirror_room_v off_hand_pct off_sim_pct gate_cap_ff itail_ua step_200_mv step_300_mv
        eta_200 eta_300 cm_eta_200_v cm_eta_300_v vpp_200_mv vpp_300_mv cm_gain_db cm_bw_mhz cm_pm_deg settle_ns
        outload_ma trim_pct flag}
}

proc combiner::budget_rows {rows monos hand} {
    variable units
    variable tail
    variable tolerance
    set lines {}
    foreach row $rows {
        set corner [dict get $row corner]
        set pair [dict get $row pair]
        foreach {item value unit note} [list \
            eta_200      [format %.4f [dict get $row eta_200]] - "one straight pair, slot centre" \
            eta_300      [format %.4f [dict get $row eta_300]] - "one straight pair, slot centre" \
            vpp_mono_200 [scaled [dict get $row vpp_200] 1e3] mV "2 eta I 100 ohm" \
            vpp_mono_300 [scaled [dict get $row vpp_300] 1e3] mV "2 eta I 100 ohm" \
            outload_ma   [scaled [dict get $row outload] 1e3] mA "copy, diode and loop, equal weight" \
            gate_cap_ff  [scaled [dict get $pair cgg] 1e15 3] fF "one pair gate, table cgg" \
            cm_level     [format %.4f [dict get $row cm_level]] V "equal-weight train at rest" \
            cm_bw_mhz    [scaled [dict get $row ugf] 1e-6] MHz "loop unity gain" \
            cm_pm_deg    [format %.2f [dict get $row pm]] deg "loop phase margin" \
            settle_ns    [scaled [dict get $row settle] 1e9] ns "20 mV reference step, 2 % band"] {
            lappend lines [dict create corner $corner item $item value $value unit $unit note $note]
        }
        if {[dict get $row vdd] == 1.3} {
            foreach {item value unit note} [list \
                headroom_load   [format %.4f [dict get $row headroom_load]] V "least vds - vdsat, 60 mV signal" \
                headroom_pair   [format %.4f [dict get $row headroom_pair]] V "least vds - vdsat, 60 mV signal" \
                headroom_mirror [format %.4f [dict get $row headroom_mirror]] V "least vds - vdsat, 60 mV signal" \
                tail_headroom_max_ma [scaled [dict get $pair reach] 1e3] mA "hand, off share and mirror room"] {
                lappend lines [dict create corner $corner item $item value $value unit $unit note $note]
            }
        }
        if {[dict exists $monos $corner]} {
            foreach tau {200 300} {
                set run [dict get $monos $corner $tau vpp]
                lappend lines [dict create corner $corner item vpp_run_$tau \
                    value [scaled $run 1e3] unit mV note "pairs 4 and 5, slot 4 minus slot 5 centre"]
                lappend lines [dict create corner $corner item vpp_miss_$tau \
                    value [scaled [mono_miss $run [dict get $row vpp_$tau]] 100 3] unit % \
                    note "run over estimate"]
            }
        }
    }
    set sigma [dict get $hand sigma]
    foreach {item value unit note} [list \
        m              $units - "mirror ratio" \
        tail_ma        [scaled $tail 1e3] mA "tap current of the monocycle setting" \
        tail_sigma_pct [scaled $sigma 100 3] % "hand, worst corner [dict get $hand sigma_corner]" \
        tail_share_pct [scaled [expr {3 * $sigma / $tolerance}] 100 3] % "3 sigma over the 15 % tolerance" \
        cm_drop        [format %.4f [dict get $hand drop]] V "reference below VDD, window runs" \
        cm_drop_hand   [format %.4f [dict get $hand window drop]] V "middle of the hand window"] {
        lappend lines [dict create corner all item $item value $value unit $unit note $note]
    }
    foreach row $rows {
        if {[dict get $row corner] eq "ss_low_hot"} {
            lappend lines [dict create corner all item cm_low value [scaled [dict get $row cm_low] 1] \
                unit V note "window at ss_low_hot"]
            lappend lines [dict create corner all item cm_high value [scaled [dict get $row cm_high] 1] \
                unit V note "window at ss_low_hot"]
        }
    }
    return $lines
}

proc combiner::size_table {hand} {
    set lines [header "Combiner cell devices, one row an instance group"]
    lappend lines "# fingers    instances of the row in the cell; w is one finger"
    return [kit::write_table $lines {cell instance device w l fingers} [size_rows $hand]]
}

proc combiner::summary {rows monos hand options seconds windows} {
    variable tail
    variable units
    variable taps
    variable signal
    variable headroom
    variable tolerance
    variable load_main
    variable load_trim
    variable load_diode
    variable low_sizing
    variable low_typical
    variable bias
    variable c_out
    set mirror [dict get $hand mirror]
    set unit [dict get $hand unit]
    set lines [list "Combiner sizing summary" "Generator: sizing/[file tail $::combiner::script]" ""]

    lappend lines "1. Sizes" "" \
        "Every pair carries 0.8 mA in a 16-unit mirror tail. The pair, the mirror unit and the\
        output loads were sized by hand from the gm/ID tables, with a low gate at $low_sizing V\
        and vdsat taken as $::combiner::vdsat_gmid over gm/ID. The chosen devices are given in the\
        following table." ""
    lappend lines [format "  %-16s %-44s %s" block devices reason]
    lappend lines [format "  %-16s %-44s %s" dt_pair \
        "$::combiner::pair_fingers x [dict get $hand finger]/$::combiner::pair_length a side" \
        "fewest load fingers, gate [scaled [dict get $hand pairs tt cgg] 1e15 3] fF at tt"]
    lappend lines [format "  %-16s %-44s %s" dt_mirror_unit \
        "[dict get $mirror fingers] x [dict get $mirror w]/[dict get $mirror l]" \
        "least area for [scaled $::combiner::sigma_limit 100 2] % tail sigma and\
        [scaled $::combiner::mirror_room 1e3] mV room"]
    lappend lines [format "  %-16s %-44s %s" "main loads" \
        "$load_main units of $unit x 5/0.35 a side" "[expr {$load_main}]/$units of the summed tap current a side"]
    lappend lines [format "  %-16s %-44s %s" "trim loads" \
        "$load_trim units of $unit x 5/0.35 a side" "gate on the loop output, nominal 5/8 of a side"]
    lappend lines [format "  %-16s %-44s %s" "load diode" \
        "$load_diode unit of $unit x 5/0.35" "fed by one mirror unit on each tap gate line"]
    lappend lines [format "  %-16s %-44s %s" "loop" \
        "NMOS pair 2 x 2/1, PMOS mirror 2/1, [scaled $bias 1e6] uA" \
        "compensation [dict get $hand side] x [dict get $hand side] um MIM, sense 2 x res_xhigh_po"]
    lappend lines "" "The tail sigma by hand is [scaled [dict get $hand sigma] 100 3] % at\
        [dict get $hand sigma_corner], so three sigma takes\
        [scaled [expr {3 * [dict get $hand sigma] / $tolerance}] 100 3] % of the 15 % tap-weight\
        tolerance." ""

    lappend lines "2. Steering and monocycle" "" \
        "eta is the change of OUTP - OUTN at the slot centre of one straight pair over\
        I_tail x 100 ohm, with the dt_outload draft, 100 ohm and [scaled $c_out 1e15] fF on each\
        output. A rising C gate pulls OUTP down, so the step is negative. The gates swing\
        between VDD and $low_typical V at tt and $low_sizing V elsewhere. The figures by corner\
        are given in the following table." ""
    lappend lines [format "  %-13s %8s %8s %8s %8s %10s %10s" corner itail_ua step_200 eta_200 eta_300 vpp_200_mv vpp_300_mv]
    foreach row $rows {
        lappend lines [format "  %-13s %8s %8s %8.4f %8.4f %10s %10s" [dict get $row corner] \
            [scaled [dict get $row itail_200] 1e6] [scaled [dict get $row step_200] 1e3] \
            [dict get $row eta_200] [dict get $row eta_300] [scaled [dict get $row vpp_200] 1e3] \
            [scaled [dict get $row vpp_300] 1e3]]
    }
    if {[dict size $monos]} {
        lappend lines "" "The two-pair monocycle runs against the estimate are given in the following table." ""
        lappend lines [format "  %-13s %6s %12s %12s %8s" corner tau_ps estimate_mv run_mv miss_pct]
        foreach row $rows {
            set corner [dict get $row corner]
            if {![dict exists $monos $corner]} {
                continue
            }
            foreach tau {200 300} {
                set run [dict get $monos $corner $tau vpp]
                set estimate [dict get $row vpp_$tau]
                lappend lines [format "  %-13s %6s %12s %12s %8s" $corner $tau [scaled $estimate 1e3] \
                    [scaled $run 1e3] [scaled [mono_miss $run $estimate] 100 3]]
            }
        }
    }
    lappend lines ""

    lappend lines "3. Common-mode window and loop" "" \
        "The window is the range of output common mode over which every conducting pair device,\
        tail mirror unit and PMOS load keeps [scaled $headroom 1e3] mV over its vdsat with\
        [scaled $signal 1e3] mV of signal a side of either sign, on the equal-weight train at rest.\
        The off side of each pair carries no current and is left out. The loop figures come from\
        an AC run with the loop broken between VCMS and CMIN." ""
    lassign [dict get $hand shared] shared_low shared_high
    set hand_window [dict get $hand window]
    lappend lines "The hand window at the 1.3 V corners runs from\
        [format %.3f [expr {1.3 - [dict get $hand_window drop_max]}]] V\
        ([dict get $hand_window drop_max_corner]) to\
        [format %.3f [expr {1.3 - [dict get $hand_window drop_min]}]] V\
        ([dict get $hand_window drop_min_corner]) at VDD = 1.3 V. The window runs share\
        [scaled $shared_low 1] to [scaled $shared_high 1] V over the 1.3 V corners, and the\
        reference is set [format %.4f [dict get $hand drop]] V below VDD, at their middle." ""
    lappend lines "The window of each corner run is given in the following table." ""
    lappend lines [format "  %-13s %8s %8s %s" corner cm_low cm_high note]
    dict for {corner window} $windows {
        set notes {}
        if {[dict get $window closed]} {
            lappend notes closed
        }
        if {[dict get $window low_open]} {
            lappend notes "low edge at the sweep end"
        }
        if {[dict get $window high_open]} {
            lappend notes "high edge at the sweep end"
        }
        lappend lines [format "  %-13s %8s %8s %s" $corner [scaled [dict get $window low] 1] \
            [scaled [dict get $window high] 1] [join $notes {, }]]
    }
    lappend lines "" "The levels and loop figures by corner are given in the following table." ""
    lappend lines [format "  %-13s %8s %8s %8s %8s %9s %8s %9s %10s" corner target cm_level cm_low cm_high gain_db ugf_mhz pm_deg settle_ns]
    foreach row $rows {
        lappend lines [format "  %-13s %8s %8.4f %8s %8s %9.2f %8s %9.2f %10s" [dict get $row corner] \
            [dict get $row target] [dict get $row cm_level] [scaled [dict get $row cm_low] 1] \
            [scaled [dict get $row cm_high] 1] [dict get $row gain_db] [scaled [dict get $row ugf] 1e-6] \
            [dict get $row pm] [scaled [dict get $row settle] 1e9]]
    }
    lappend lines ""

    lappend lines "4. Headroom at 1.3 V" "" \
        "The least vds - vdsat of each group at the reference the loop holds, with\
        [scaled $signal 1e3] mV of signal, and the largest tail current by hand for which the pair\
        still switches fully and the mirror keeps [scaled $headroom 1e3] mV, are given in the\
        following table." ""
    lappend lines [format "  %-13s %8s %8s %8s %8s %8s %14s" corner pair mirror load vs_hand vs_sim tail_max_ma]
    foreach row $rows {
        if {[dict get $row vdd] != 1.3} {
            continue
        }
        set pair [dict get $row pair]
        lappend lines [format "  %-13s %8.4f %8.4f %8.4f %8.4f %8.4f %14s" [dict get $row corner] \
            [dict get $row headroom_pair] [dict get $row headroom_mirror] [dict get $row headroom_load] \
            [dict get $pair vs] [dict get $row vs_min] [scaled [dict get $pair reach] 1e3]]
    }
    lappend lines ""

    set flagged {}
    foreach row $rows {
        if {[llength [dict get $row flags]]} {
            lappend flagged "[dict get $row corner] ([join [dict get $row flags] {, }])"
        }
    }
    foreach row $rows {
        set corner [dict get $row corner]
        if {[dict exists $monos $corner]} {
            foreach tau {200 300} {
                set run [dict get $monos $corner $tau vpp]
                set miss [mono_miss $run [dict get $row vpp_$tau]]
                if {[mono_off $run [dict get $row vpp_$tau]]} {
                    lappend flagged "$corner (monocycle $tau ps off its estimate by [scaled $miss 100 3] %)"
                }
            }
        }
    }
    lappend lines "5. Flags and run time" "" \
        "Flagged: [expr {[llength $flagged] ? [join $flagged {; }] : "none"}]." \
        "Corners run: [join [dict get $options corners] {, }]. The runs took [format %.1f $seconds] s\
        of wall time with [dict get $options jobs] ngspice jobs."
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc combiner::usage {} {
    return "usage: tclsh sizing/combiner.tcl ?--jobs n? ?--out folder? ?--scratch folder? ?--only corner?"
}

proc combiner::options {arguments} {
    variable root
    variable jobs_limit
    set options [dict create jobs $jobs_limit out [file join $root sizing combiner] \
        scratch [file join $root build sizing combiner] only {}]
    foreach {option value} [kit::option_pairs $arguments {--jobs --out --scratch --only} [usage]] {
        switch -- $option {
            --jobs {
                dict set options jobs [kit::jobs $value $jobs_limit]
            }
            --only {
                kit::corner $value
                dict set options only $value
            }
            default {
                dict set options [string range $option 2 end] $value
            }
        }
    }
    if {[dict get $options only] ne ""} {
        dict set options corners [list [dict get $options only]]
    } else {
        dict set options corners [kit::corner_names]
    }
    foreach key {out scratch} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc combiner::run_one {folder} {
    kit::ngspice $folder [read_file [file join $folder deck.sp]]
}

# Writes each deck in its own folder and runs them through the pool.
# Returns the log text of every run by name.
proc combiner::run_decks {options decks} {
    variable script
    set jobs {}
    dict for {name deck} $decks {
        set folder [file join [dict get $options scratch] $name]
        file delete -force $folder
        file mkdir $folder
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle $deck
        close $handle
        lappend jobs [list $name [list [info nameofexecutable] $script --run $folder]]
    }
    lassign [kit::pool combiner [dict get $options jobs] $jobs] failed waiting
    if {[llength $failed]} {
        error "[llength $failed] runs failed ([join $failed {, }]), $waiting not started"
    }
    set logs {}
    dict for {name deck} $decks {
        dict set logs $name [read_file [file join [dict get $options scratch] $name run.log]]
    }
    return $logs
}

proc combiner::finish {options hand} {
    variable taus
    set begin [clock milliseconds]
    set scratch [dict get $options scratch]
    file mkdir $scratch
    set cells_text [cells $hand]
    set cells [file join $scratch cells.spice]
    set handle [open $cells w]
    puts -nonewline $handle $cells_text
    close $handle

    set window_corners [lsort -unique [concat [low_corners] [dict get $options corners]]]
    set decks {}
    foreach corner $window_corners {
        dict set decks $corner/window [deck_window $corner $hand $cells]
    }
    run_decks $options $decks
    set sweeps {}
    set windows {}
    foreach corner $window_corners {
        if {[catch {read_window [file join $scratch $corner window]} sweep]} {
            error "$corner window: $sweep"
        }
        dict set sweeps $corner $sweep
        dict set windows $corner [window {*}$sweep [target $hand $corner]]
    }
    lassign [choose_drop $windows $hand] drop shared_low shared_high
    dict set hand drop $drop
    dict set hand shared [list $shared_low $shared_high]

    set decks {}
    foreach corner [dict get $options corners] {
        dict set decks $corner/dc [deck_dc $corner $hand $cells]
        foreach tau $taus {
            dict set decks $corner/eta_$tau [deck_eta $corner $hand $cells $tau]
        }
        dict set decks $corner/ac [deck_ac $corner $hand $cells]
    }
    set logs [run_decks $options $decks]

    set rows {}
    foreach corner [dict get $options corners] {
        set folder [file join $scratch $corner dc]
        if {[catch {figures_dc [dict get $logs $corner/dc] $folder} dc]} {
            error "$corner DC: $dc"
        }
        set dc [dict merge $dc [window {*}[dict get $sweeps $corner] [target $hand $corner]]]
        set etas {}
        foreach tau $taus {
            if {[catch {figures_eta [dict get $logs $corner/eta_$tau] $tau} eta]} {
                error "$corner eta $tau ps: $eta"
            }
            dict set etas $tau $eta
        }
        if {[catch {figures_ac [dict get $logs $corner/ac]} ac]} {
            error "$corner AC: $ac"
        }
        lappend rows [corner_row $corner $hand $dc $etas $ac]
    }

    set picks [lsort -unique [list [lindex [dict get $options corners] 0] [worst_corner $rows]]]
    if {"tt" in [dict get $options corners]} {
        set picks [lsort -unique [list tt [worst_corner $rows]]]
    }
    set decks {}
    foreach corner $picks {
        foreach tau $taus {
            dict set decks $corner/mono_$tau [deck_mono $corner $hand $cells $tau]
        }
    }
    set logs [run_decks $options $decks]
    set monos {}
    foreach corner $picks {
        foreach tau $taus {
            if {[catch {figures_mono [dict get $logs $corner/mono_$tau]} mono]} {
                error "$corner monocycle $tau ps: $mono"
            }
            dict set monos $corner $tau $mono
        }
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]

    set out [dict get $options out]
    set files {}
    set lines [header "Combiner runs, one row a corner"]
    lappend lines "# levels     gates at VDD and vlow; eta and steps from one straight pair" \
        "# window     cm where every conducting device keeps 50 mV over vdsat with 60 mV a side" \
        "# flag       off_current, headroom_*, window, eta_sign_*, vpp_low_*, cm_eta_*, pm_low, ugf_high"
    dict set files [file join $out report.tsv] [kit::write_table $lines [report_columns] [report_lines $rows]]
    dict set files [file join $out sizes.tsv] [size_table $hand]
    dict set files [file join $out cells.spice] $cells_text
    set lines [header "Combiner budget figures"]
    dict set files [file join $out budget.tsv] [kit::write_table $lines {corner item value unit note} \
        [budget_rows $rows $monos $hand]]
    dict set files [file join $out summary.txt] [summary $rows $monos $hand $options $seconds $windows]
    kit::commit $files
    return "combiner: wrote [join [lmap path [dict keys $files] {file tail $path}] {, }] in $out\
        after [format %.1f $seconds] s of runs"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc combiner::main {arguments} {
    if {[lindex $arguments 0] eq "--run"} {
        if {[llength $arguments] != 2} {
            puts stderr "combiner: --run takes one folder"
            exit 2
        }
        if {[catch {run_one [lindex $arguments 1]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[catch {options $arguments} options]} {
        puts stderr "combiner: $options"
        exit 2
    }
    if {[catch {kit::library} message]} {
        puts stderr "combiner: $message"
        exit 2
    }
    if {[catch {gmid::require} message]} {
        puts stderr "combiner: $message"
        exit 2
    }
    if {[catch {hand} hand]} {
        puts stderr "combiner: hand sizing failed: $hand"
        exit 1
    }
    if {[catch {finish $options $hand} message]} {
        puts stderr "combiner: $message"
        exit 1
    }
    puts $message
    exit 0
}

package provide dubtile::combiner 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq $::combiner::script} {
    combiner::main $::argv
}
