# ============================================================================
# budget.tcl    supply, headroom and timing budgets for doc/sizing.rst
# ============================================================================

source [file join [file dirname [file normalize [info script]]] mcml.tcl]

namespace eval budget {
    namespace import ::kit::number ::kit::read_file ::kit::read_table ::kit::commit
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    # Operating conditions of the supply row
    variable vdd        1.5
    variable frequency  400e6
    variable period_ps  2500
    variable limit_ma   12.0
    variable margin     0.10
    variable taus       {200 300}
    variable restorers  8
    variable gates      14
    variable gate_wiring 10e-15
    variable stages     16
    variable vpp_limit  100.0
    variable chapter    8

    # Output settling after pulse 7: differential RC of the load, to 10 %
    variable out_res  50.0
    variable out_cap  200e-15
    variable low_corners {ss_low_hot ss_low_cold sf_low_cold fs_low_hot}

    variable restore_items {slice_idd_200 slice_idd_300 restore_static latency_200 latency_300 edge_delay}
    variable restore_low   {headroom_restore_tail headroom_restore_pair}
    variable restore_all   {gate_load_ff}
    variable combiner_items {eta_200 eta_300 vpp_mono_200 vpp_mono_300 outload_ma gate_cap_ff cm_level cm_bw_mhz cm_pm_deg}
    variable combiner_low   {headroom_load headroom_pair headroom_mirror tail_headroom_max_ma}
    variable combiner_all   {m tail_ma cm_low cm_high tail_sigma_pct}
    variable opamp_items    {opamp_ma}
    variable reference_items {reference_ma}

}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Reads a `corner item value unit note` table into a dict corner -> item ->
# value, rejecting repeats and unknown corners. need checks the numbers.
proc budget::items {path} {
    set rows [read_table [read_file $path] {corner item value unit}]
    set known [concat [kit::corner_names] all]
    set found {}
    foreach row $rows {
        set corner [dict get $row corner]
        set item [dict get $row item]
        set value [dict get $row value]
        if {$corner ni $known} {
            error "$path: unknown corner '$corner' for $item"
        }
        if {[dict exists $found $corner $item]} {
            error "$path: $item at $corner is given twice"
        }
        dict set found $corner $item $value
    }
    return $found
}

# Every named item must be there at every corner, as a number
proc budget::need {table path corners names} {
    foreach corner $corners {
        foreach name $names {
            if {![dict exists $table $corner $name]} {
                error "$path: no $name at $corner"
            }
            set value [dict get $table $corner $name]
            if {![number $value]} {
                error "$path: $name at $corner is not a number: '$value'"
            }
        }
    }
}

proc budget::weights {path} {
    set rows [read_table [read_file $path] {setting n g}]
    set found {}
    foreach row $rows {
        set g [dict get $row g]
        if {![number $g] || $g < 0} {
            error "$path: weight of [dict get $row setting] tap [dict get $row n] is not a non-negative number: '$g'"
        }
        dict lappend found [dict get $row setting] [expr {double($g)}]
    }
    foreach setting {monocycle gauss5} {
        if {![dict exists $found $setting] || [llength [dict get $found $setting]] != 7} {
            error "$path: need 7 weights for $setting"
        }
    }
    dict set found equal [lrepeat 7 1.0]
    return $found
}

proc budget::line_rows {path} {
    set rows [read_table [read_file $path] {corner tau_ps vctrl_v it_ua stage_ps line_ma}]
    set found {}
    foreach row $rows {
        foreach column {vctrl_v it_ua stage_ps line_ma} {
            if {![number [dict get $row $column]]} {
                error "$path: $column at [dict get $row corner] is not a number"
            }
        }
        dict set found [dict get $row corner] [dict get $row tau_ps] $row
    }
    foreach corner [kit::corner_names] {
        foreach tau $budget::taus {
            if {![dict exists $found $corner $tau]} {
                error "$path: no row for $corner at $tau ps"
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

proc budget::sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

# Supply and input current at 1.5 V of one setting, by item, in mA. The tap
# input is g(n) times the tail over M, so scale moves the whole setting.
proc budget::supply {line restore combiner bias corner tau weights {scale 1.0}} {
    variable restorers
    variable gates
    variable gate_wiring
    variable vdd
    variable frequency
    set row [dict get $line $corner $tau]
    set tail [expr {$scale * [dict get $combiner all tail_ma]}]
    set m [dict get $combiner all m]
    set gate [expr {1e-15 * [dict get $combiner $corner gate_cap_ff] + $gate_wiring}]
    set slice_load [expr {1e-15 * [dict get $restore all gate_load_ff]}]
    set sum [sum $weights]
    set items [dict create \
        line     [dict get $row line_ma] \
        replica  [expr {1e-3 * [dict get $row it_ua]}] \
        bias     [dict get $bias $corner] \
        slices   [expr {$restorers * [dict get $restore $corner slice_idd_$tau]}] \
        gates    [expr {1e3 * $gates * ($gate - $slice_load) * $vdd * $frequency}] \
        tails    [expr {$sum * $tail}] \
        inputs   [expr {$sum * $tail / $m}] \
        outload  [dict get $combiner $corner outload_ma]]
    dict set items total [sum [dict values $items]]
    return $items
}

# The largest tap input for which the equal-weight train keeps the worst
# corner and width under the limit less the margin, in whole uA
proc budget::tap_limit {line restore combiner bias} {
    variable limit_ma
    variable margin
    variable taus
    set tail [dict get $combiner all tail_ma]
    set m [dict get $combiner all m]
    set worst {}
    foreach corner [kit::corner_names] {
        foreach tau $taus {
            set base [dict get [supply $line $restore $combiner $bias $corner $tau [lrepeat 7 0.0]] total]
            set per_scale [expr {[dict get [supply $line $restore $combiner $bias $corner $tau [lrepeat 7 1.0]] total] - $base}]
            set scale [expr {($limit_ma * (1 - $margin) - $base) / $per_scale}]
            lappend worst [list $scale $corner $tau]
        }
    }
    lassign [least $worst] scale corner tau
    if {$scale <= 0} {
        error "the equal-weight train cannot meet $limit_ma mA less [expr {100 * $margin}] % at $corner, $tau ps even at zero tap current"
    }
    set input [expr {floor(1e3 * $scale * $tail / $m)}]
    return [dict create input_ua $input corner $corner tau $tau]
}

# I_TAP_MAX, the lesser of the supply row's limit and the tail headroom's
proc budget::tap_max {line restore combiner bias} {
    variable low_corners
    set m [expr {int([dict get $combiner all m])}]
    set cap [tap_limit $line $restore $combiner $bias]
    set headroom_cap [least [lmap corner $low_corners {
        list [dict get $combiner $corner tail_headroom_max_ma] $corner}]]
    set headroom_input [expr {floor(1e3 * [lindex $headroom_cap 0] / $m)}]
    set tap_max [expr {min([dict get $cap input_ua], $headroom_input)}]
    set bound [expr {[dict get $cap input_ua] <= $headroom_input ? "the supply row" : "the tail headroom"}]
    return [dict create cap $cap headroom_cap $headroom_cap headroom_input $headroom_input \
        tap_max $tap_max bound $bound]
}

# One-row table of I_TAP_MAX for the combiner bench's generated inputs
proc budget::tap_table {limit} {
    set row [dict create item i_tap_max value [fixed [dict get $limit tap_max] 0] unit uA \
        note "set by [dict get $limit bound]"]
    return [kit::write_table [kit::heading "Tap current limit I_TAP_MAX" $budget::script] \
        {item value unit note} [list $row]]
}

proc budget::least {rows} {
    if {![llength $rows]} {
        error "nothing to compare"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] < [lindex $best 0]} {
            set best $row
        }
    }
    return $best
}

proc budget::most {rows} {
    if {![llength $rows]} {
        error "nothing to compare"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] > [lindex $best 0]} {
            set best $row
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Delay-stage headroom
# ----------------------------------------------------------------------------

# The on device of the pair carries I_T with its gate at VDD and its drain at
# VDD - V_SW. Vdsat is taken as 2 I / gm.
proc budget::stage_headroom {cell row corner} {
    set vdd [dict get [kit::corner $corner] vdd]
    set current [expr {1e-6 * [dict get $row it_ua]}]
    set pair [mcml::size $cell pair]
    set tail [mcml::size $cell tail]
    set pair_w [dict get $pair w]
    set pair_l [dict get $pair l]
    set pair_n [dict get $pair fingers]
    set vcs 0.4
    for {set step 0} {$step < 8} {incr step} {
        set vds [expr {$vdd - $mcml::v_sw - $vcs}]
        set vgs [mcml::vgs_at nfet_01v8_lvt $corner $pair_w $pair_l \
            [mcml::clip nfet_01v8_lvt $corner vds $vds] [expr {$current / $pair_n}]]
        set vcs [expr {$vdd - $vgs}]
    }
    set on [mcml::point nfet_01v8_lvt $corner $pair_w $pair_l [expr {$vdd - $vcs}] [expr {$vdd - $mcml::v_sw - $vcs}]]
    set pair_sat [expr {2.0 * [dict get $on id] / [dict get $on gm]}]
    set bias [mcml::point nfet_01v8_lvt $corner [dict get $tail w] [dict get $tail l] [dict get $row vctrl_v] $vcs]
    set tail_sat [expr {2.0 * [dict get $bias id] / [dict get $bias gm]}]
    return [dict create vcs $vcs \
        stage_tail [expr {$vcs - $tail_sat}] \
        stage_pair [expr {$vdd - $mcml::v_sw - $vcs - $pair_sat}]]
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc budget::fixed {value digits} {
    return [format %.${digits}f $value]
}

proc budget::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? {*} : { }}] - $cell"
            set first 0
        }
    }
    return [join $lines \n]
}

proc budget::section {inputs} {
    variable chapter
    variable taus
    variable vdd
    variable limit_ma
    variable margin
    variable low_corners
    variable period_ps
    variable out_res
    variable out_cap
    variable vpp_limit
    variable stages
    dict with inputs {}
    set slice_load [expr {1e-15 * [dict get $restore all gate_load_ff]}]
    set corners [kit::corner_names]
    set m [expr {int([dict get $combiner all m])}]
    set tail [dict get $combiner all tail_ma]
    set limit [tap_max $line $restore $combiner $bias]
    dict with limit {}
    set names {line replica bias slices gates tails inputs outload total}
    set labels [dict create \
        line    "delay line, $stages stages" \
        replica "replica tail" \
        bias    "reference, op-amp and followers" \
        slices  "restorers, inverter chains and edge gates, 8 slices" \
        gates   "pair gates with [expr {round(1e15 * $budget::gate_wiring)}] fF of wiring, less the slice bench's [expr {round(1e15 * $slice_load)}] fF" \
        tails   "combiner tails" \
        inputs  "tap input currents (1:$m mirrors)" \
        outload "load copy and common-mode loop" \
        total   "total"]

    set text {}
    lappend text [origin budget "sizing/taps/weights.tsv, sizing/mcml/report.tsv and the budget.tsv files of sizing/restore, sizing/combiner, sizing/opamp and sizing/reference"]

    # Tap current limit
    set design [expr {1e3 * $tail / $m}]
    set full [expr {min($tap_max, $design)}]
    set scale [expr {$full / $design}]
    lappend text "$chapter.1 Tap current" "---------------" ""
    lappend text [string trim "
Each tail is a $m-unit mirror with one reference unit, so M = $m, and the combiner is sized for a
[fixed $tail 2] mA tail ([fixed $design 1] uA of input). I_TAP_MAX is the largest tap input at which
the equal-weight train stays [fixed [expr {100 * $margin}] 0] % under the supply limit at the worst
corner and width, and at which every pair still switches its whole tail with the mirror in saturation
at 1.3 V. The supply gives [fixed [dict get $cap input_ua] 0] uA ([dict get $cap corner],\
[dict get $cap tau] ps) and the headroom [fixed $headroom_input 0] uA ([lindex $headroom_cap 1]), so\
I_TAP_MAX is [fixed $tap_max 0] uA, set by $bound. The full tap of every datasheet setting (g = 1) is\
[fixed $full 0] uA, [expr {$full >= $tap_max ? "I_TAP_MAX itself, so the equal-weight train of the supply row runs at I_TAP_MAX" : "the combiner's design input, under I_TAP_MAX"}],\
and each tail carries [fixed [expr {1e-3 * $m * $full}] 3] mA at g = 1."] ""

    # Supply
    lappend text "$chapter.2 Supply current" "------------------" ""
    lappend text [string trim "
The supply row of the specification holds at $vdd V and 400 MHz for every datasheet setting, with the
tap input currents counted. The delay-line and replica figures come from the MCML chain runs at each
corner's own supply, because the trimmed tail current is set by the delay and not by VDD. The bias
line is the op-amp and followers of the loop runs and the chosen swing reference, and the load copy
is taken at its equal-weight figure for every setting. The current at the typical corner and 200 ps is given in the following table, in mA."] ""
    set rows {}
    set settings {monocycle gauss5 equal}
    set at_tt {}
    foreach setting $settings {
        dict set at_tt $setting [supply $line $restore $combiner $bias tt 200 [dict get $weights $setting] $scale]
    }
    foreach name $names {
        set row [list [dict get $labels $name]]
        foreach setting $settings {
            lappend row [fixed [dict get $at_tt $setting $name] 3]
        }
        lappend rows $row
    }
    lappend text [list_table {40 20 20 20} {item monocycle "5th derivative" "equal weight"} $rows] ""

    lappend text "The total of each setting at every corner and both widths is given in the following table, in mA\
against the limit of [fixed $limit_ma 0] mA." ""
    set rows {}
    set worst {}
    foreach corner $corners {
        foreach tau $taus {
            set row [list $corner $tau]
            foreach setting $settings {
                set total [dict get [supply $line $restore $combiner $bias $corner $tau [dict get $weights $setting] $scale] total]
                lappend row [fixed $total 2]
                lappend worst [list $total $corner $tau $setting]
            }
            lappend rows $row
        }
    }
    lassign [most $worst] top top_corner top_tau top_setting
    set names_of [dict create monocycle monocycle gauss5 "5th derivative" equal "equal-weight train"]
    lappend text [list_table {25 15 20 20 20} {corner "tau (ps)" monocycle "5th derivative" "equal weight"} $rows] ""
    lappend text "The largest total is [fixed $top 2] mA ([dict get $names_of $top_setting], $top_corner, $top_tau ps)." ""

    # Headroom
    lappend text "$chapter.3 Headroom at 1.3 V" "---------------------" ""
    lappend text [string trim "
Every stack keeps its devices in saturation at 1.3 V. The margin over the saturation voltage
(2 I / gm for the delay stage, from the gm/ID tables) at each 1.3 V corner is given in the following
table, in V. The delay stage is taken at 200 ps, its larger current, and the combiner with the
equal-weight train at its [fixed $tail 2] mA design tail. The op-amp stack is sized separately."] ""
    set stacks {
        stage_tail            "delay stage tail"
        stage_pair            "delay stage pair, on side"
        headroom_restore_tail "restorer tail"
        headroom_restore_pair "restorer input pair"
        headroom_load         "combiner PMOS load"
        headroom_pair         "combiner pair"
        headroom_mirror       "combiner tail mirror"
    }
    set cell [mcml::cell]
    set stage {}
    foreach corner $low_corners {
        dict set stage $corner [stage_headroom $cell [dict get $line $corner 200] $corner]
    }
    set rows {}
    set tightest {}
    foreach {name label} $stacks {
        set row [list $label]
        foreach corner $low_corners {
            if {[string match stage_* $name]} {
                set value [dict get $stage $corner $name]
            } elseif {[string match headroom_restore* $name]} {
                set value [dict get $restore $corner $name]
            } else {
                set value [dict get $combiner $corner $name]
            }
            lappend row [fixed $value 3]
            lappend tightest [list $value $label $corner]
        }
        lappend rows $row
    }
    lappend text [list_table {32 17 17 17 17} [concat stack $low_corners] $rows] ""
    lassign [least $tightest] low low_label low_corner
    lappend text "The tightest stack is the [string tolower $low_label] at $low_corner, with [fixed [expr {1e3 * $low}] 0] mV." ""

    # Output
    lappend text "$chapter.4 Monocycle amplitude" "-----------------------" ""
    lappend text [string trim "
The monocycle's Vpp is estimated as 2 eta I 100 ohm with eta from the steering run of one pair at
each corner, at [fixed $tail 2] mA, and scaled to the [fixed [expr {1e-3 * $m * $full}] 3] mA tail of
the datasheet setting. The estimate at each corner is given in the following table, against the
limit of [fixed $vpp_limit 0] mV."] ""
    set rows {}
    set least_vpp {}
    foreach corner $corners {
        set row [list $corner]
        foreach tau $taus {
            set vpp [expr {$scale * [dict get $combiner $corner vpp_mono_$tau]}]
            lappend row [fixed [dict get $combiner $corner eta_$tau] 3] [fixed $vpp 1]
            lappend least_vpp [list $vpp $corner $tau]
        }
        lappend rows $row
    }
    lappend text [list_table {28 18 18 18 18} {corner "eta, 200 ps" "Vpp (mV), 200 ps" "eta, 300 ps" "Vpp (mV), 300 ps"} $rows] ""
    lassign [least $least_vpp] vpp vpp_corner vpp_tau
    lappend text [string trim "
The smallest estimate is [fixed $vpp 1] mV ($vpp_corner, $vpp_tau ps). The common-mode loop holds the
outputs inside a window of [fixed [dict get $combiner all cm_low] 3] to [fixed [dict get $combiner all cm_high] 3] V at ss_low_hot with the
equal-weight train."] ""

    # Common-mode loop
    lappend text "$chapter.5 Common-mode loop" "--------------------" ""
    set edges {}
    foreach tau $taus {
        lappend edges [list [band_edge [dict get $weights monocycle] [expr {1e-12 * $tau}] 20.0] $tau]
    }
    lassign [least $edges] edge edge_tau
    set fastest [most [lmap corner $corners {list [dict get $combiner $corner cm_bw_mhz] $corner}]]
    lappend text [string trim "
The common-mode loop must stay far below the pulse spectrum. The monocycle's spectrum rises to
20 dB under its peak at [fixed [expr {1e-9 * $edge}] 2] GHz at $edge_tau ps, its lowest, while the loop crosses unity gain
at [fixed [lindex $fastest 0] 2] MHz at most ([lindex $fastest 1]). The level that the loop holds
with the equal-weight train, its unity-gain frequency and its phase margin at each corner are given in the
following table."] ""
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [fixed [dict get $combiner $corner cm_level] 3] \
            [fixed [dict get $combiner $corner cm_bw_mhz] 2] [fixed [dict get $combiner $corner cm_pm_deg] 1]]
    }
    lappend text [list_table {34 22 22 22} {corner "level (V)" "unity gain (MHz)" "phase margin (deg)"} $rows] ""

    # Timing
    lappend text "$chapter.6 Timing at 400 MHz" "---------------------" ""
    set settle [expr {1e12 * log(10) * $out_res * $out_cap}]
    lappend text [string trim "
A train of seven slots repeats every [fixed $period_ps 0] ps. The latency from the trigger edge to
the start of pulse 1 is one stage delay (stage 0) plus the restorer and edge-gate latency of the
slice runs. The output settles within 10 % in about [fixed $settle 0] ps after pulse 7 (ln 10 times
[fixed $out_res 0] ohm and [expr {round(1e15 * $out_cap)}] fF). The timing at each width is given in the following table, in ps, with the
latency at its slowest corner."] ""
    set rows {}
    foreach tau $taus {
        set latencies {}
        foreach corner $corners {
            lappend latencies [list [expr {[dict get $line $corner $tau stage_ps] + [dict get $restore $corner latency_$tau]}] $corner]
        }
        lassign [most $latencies] latency latency_corner
        set train [expr {7 * $tau}]
        set gap [expr {$period_ps - $train}]
        lappend rows [list $tau $train $gap [fixed [expr {$gap - $settle}] 0] \
            "[fixed $latency 0] ($latency_corner)" [fixed [expr {$latency + $train}] 0]]
    }
    lappend text [list_table {12 14 14 20 24 16} {"tau" "train" "gap" "gap less settling" "latency to pulse 1" "end of slot 7"} $rows] ""
    lappend text [string trim "
The gap of the table holds only where the tap spacing equals tau. Where the edge gates shorten
the slot, the VCTRL trim spaces the taps wider than tau (section 5), so the train lasts longer
than seven tau. At sf_low_cold and 300 ps the gap between trains then nearly closes."] ""
    lappend text ".. generated budget end"
    return [join $text \n]
}

# Lowest frequency at which the rectangle sum's spectrum comes within level
# dB of its peak. The scan runs in steps of 1/1000 of 1/tau up to 5/tau and
# the crossing is then bisected.
proc budget::band_edge {weights tau level} {
    if {![number $tau] || $tau <= 0} {
        error "tau must be a positive number in s, got '$tau'"
    }
    set values {}
    for {set i 1} {$i <= 5000} {incr i} {
        set f [expr {$i / (1000.0 * $tau)}]
        lappend values [list $f [magnitude $weights $tau $f]]
    }
    set peak [tcl::mathfunc::max {*}[lmap pair $values {lindex $pair 1}]]
    if {$peak <= 0} {
        error "the weights give no spectrum"
    }
    set floor [expr {$peak * pow(10.0, -$level / 20.0)}]
    set below 0.0
    foreach pair $values {
        lassign $pair f value
        if {$value < $floor} {
            set below $f
            continue
        }
        set above $f
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($below + $above) / 2.0}]
            if {$middle > 0 && [magnitude $weights $tau $middle] >= $floor} {
                set above $middle
            } else {
                set below $middle
            }
        }
        return $above
    }
}

# |sum (-1)^n g(n) exp(-j 2 pi f n tau)| tau |sinc(f tau)|
proc budget::magnitude {weights tau f} {
    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach g $weights {
        incr n
        set sign [expr {$n % 2 ? -1.0 : 1.0}]
        set phase [expr {2 * $pi * $f * $n * $tau}]
        set real [expr {$real + $sign * $g * cos($phase)}]
        set imaginary [expr {$imaginary - $sign * $g * sin($phase)}]
    }
    set x [expr {$pi * $f * $tau}]
    return [expr {hypot($real, $imaginary) * $tau * abs(sin($x) / $x)}]
}

proc budget::origin {name sources} {
    return ".. generated $name start\n.. written by sizing/[file tail $budget::script] from $sources\n.. (make budget)\n"
}

# Tap weights of both datasheet settings, from the fit of sizing/taps.tcl
proc budget::taps_section {path} {
    set rows [read_table [read_file $path] {setting tau_over_sigma offset residual_pct n g tail_ua input_ua}]
    set text [list [origin taps sizing/taps/weights.tsv]]
    set fits {}
    foreach row $rows {
        dict set fits [dict get $row setting] [list [dict get $row tau_over_sigma] [dict get $row offset] [dict get $row residual_pct]]
    }
    lassign [dict get $fits monocycle] mono_ratio mono_offset mono_residual
    lassign [dict get $fits gauss5] gauss_ratio gauss_offset gauss_residual
    lappend text [string trim "
The best fit of the monocycle has sigma = tau / $mono_ratio, centred at [fixed $mono_offset 3] tau, and that of
the 5th derivative has sigma = tau / $gauss_ratio, centred at [fixed $gauss_offset 3] tau, where slot n runs
from n tau to (n + 1) tau. Rectangular pulses leave a relative rms residual of $mono_residual % and
$gauss_residual % of the target. The weights, normalized to the largest, and the tap input currents
for a 0.8 mA full tail are given in the following table."] ""
    set table {}
    foreach n {1 2 3 4 5 6 7} {
        set line [list $n [expr {$n % 2 ? "-" : "+"}]]
        foreach setting {monocycle gauss5} {
            foreach row $rows {
                if {[dict get $row setting] eq $setting && [dict get $row n] == $n} {
                    lappend line [dict get $row g] [dict get $row input_ua]
                }
            }
        }
        if {[llength $line] != 6} {
            error "$path: tap $n is missing or repeated"
        }
        lappend table $line
    }
    lappend text [list_table {8 8 21 21 21 21} {n sign "g, monocycle" "input (uA)" "g, 5th derivative" "input (uA)"} $table] ""
    lappend text ".. generated taps end"
    return [join $text \n]
}

# Replaces the generated part of the document, or appends it
proc budget::splice {document name section} {
    set begin ".. generated $name start"
    set end ".. generated $name end"
    set first [string first $begin $document]
    set last [string first $end $document]
    if {($first < 0) != ($last < 0) || $last < $first} {
        error "the document has one marker of the generated $name part without the other"
    }
    if {$first < 0} {
        return "[string trimright $document]\n\n$section\n"
    }
    return "[string range $document 0 $first-1]$section[string range $document [expr {$last + [string length $end]}] end]"
}

proc budget::main {arguments} {
    variable root
    set paths [dict create \
        taps     [file join $root sizing taps weights.tsv] \
        mcml     [file join $root sizing mcml report.tsv] \
        restore  [file join $root sizing restore budget.tsv] \
        combiner [file join $root sizing combiner budget.tsv] \
        opamp    [file join $root sizing opamp budget.tsv] \
        reference [file join $root sizing reference budget.tsv] \
        out      [file join $root doc sizing.rst] \
        tap_max  [file join $root sizing budget tap_max.tsv]]
    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set key [string range $option 2 end]
        if {![string match --* $option] || ![dict exists $paths $key]} {
            error "unknown option '$option' (known: [join [lmap k [dict keys $paths] {string cat -- -- $k}] {, }])"
        }
        if {![llength $arguments]} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set paths $key $value
        lappend given $key
    }

    # A document written elsewhere takes its I_TAP_MAX table along, so that a
    # trial run never overwrites the committed table.
    if {"out" in $given && "tap_max" ni $given} {
        dict set paths tap_max [file join [file dirname [dict get $paths out]] tap_max.tsv]
    }

    set restore [items [dict get $paths restore]]
    need $restore [dict get $paths restore] [kit::corner_names] $budget::restore_items
    need $restore [dict get $paths restore] $budget::low_corners $budget::restore_low
    need $restore [dict get $paths restore] all $budget::restore_all
    set combiner [items [dict get $paths combiner]]
    need $combiner [dict get $paths combiner] [kit::corner_names] $budget::combiner_items
    need $combiner [dict get $paths combiner] $budget::low_corners $budget::combiner_low
    need $combiner [dict get $paths combiner] all $budget::combiner_all
    set opamp [items [dict get $paths opamp]]
    need $opamp [dict get $paths opamp] [kit::corner_names] $budget::opamp_items
    set reference [items [dict get $paths reference]]
    need $reference [dict get $paths reference] [kit::corner_names] $budget::reference_items
    set bias {}
    foreach corner [kit::corner_names] {
        dict set bias $corner [expr {[dict get $opamp $corner opamp_ma] + [dict get $reference $corner reference_ma]}]
    }
    set inputs [dict create \
        bias     $bias \
        weights  [weights [dict get $paths taps]] \
        line     [line_rows [dict get $paths mcml]] \
        restore  $restore \
        combiner $combiner]
    set section [section $inputs]

    set out [dict get $paths out]
    set document [expr {[file exists $out] ? [read_file $out] : ""}]
    set document [splice $document taps [taps_section [dict get $paths taps]]]
    set document [splice $document budget $section]
    set table [tap_table [tap_max [dict get $inputs line] $restore $combiner $bias]]
    commit [dict create $out $document [dict get $paths tap_max] $table]
    puts "wrote $out and [dict get $paths tap_max]"
}

if {[info exists argv0] && [file normalize $argv0] eq $budget::script} {
    if {[catch {budget::main $argv} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
