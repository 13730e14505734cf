# ============================================================================
# mcml.tcl    MCML delay-cell sizing and schematic chain runs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval mcml {
    namespace import ::kit::number ::kit::read_file ::kit::read_table ::kit::write_table ::kit::commit
    variable script  [file normalize [info script]]
    variable root    [file dirname [file dirname $script]]
    variable kits    {sky130A}
    variable netlist [file join $root netlist dt_mcml.spice]

    # Chain: stage 0 takes the trigger, stages 0 to 9 are measured and a
    # further stage loads stage 9 like every other
    variable stages  10
    variable first   2
    variable last    9
    variable period  2.5e-9
    variable high    1.25e-9
    variable edge    50e-12
    variable settle  2
    variable stop    10e-9
    variable step    5e-12

    # Delay targets and search
    variable v_sw      0.3
    variable taus      {200 300}
    variable range     {0.55 0.9}
    variable tolerance 0.25
    variable budget    8
    variable rail      0.01
    variable loop_gain 1e4

    # Line and budgets
    variable line_stages  16
    variable sigma_limit  0.025
    variable sigma_tail   0.015
    variable margin       1.25
    variable reach        1.1
    variable off_share    0.02
    variable vbp_floor    0.2
    variable vbp_reach    0.2
    variable swing_floor  0.27
    variable wiring       5e-15
    variable headroom     {corner ss_low_cold vcs 0.4 margin 0.15}

    # Joint sizing
    variable c_target     38e-15
    variable c_slack      0.5e-15
    variable poly_slack   1.0
    variable pair_slack   0.1
    variable load_slack   0.03
    variable load_finger  3.65
    variable load_lengths {0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1}
    variable passes       8
    variable settle_steps 4

    variable jobs_limit 3

    variable result_columns {
        corner tau_ps status runs vctrl vbp vr vcs it ip stage rise fall
        swing_min swing_max swing_input gain r_ratio vov_p r_poly r_poly2 gm gds line loop
    }
}

# ----------------------------------------------------------------------------
# Numbers and files
# ----------------------------------------------------------------------------

proc mcml::header {title} {
    variable script
    return [kit::heading $title $script]
}

# ----------------------------------------------------------------------------
# Cell netlist
# ----------------------------------------------------------------------------

# Reads the dt_mcml subcircuit into a list of devices, each a dict of name,
# role, model, pins and parameters. The roles follow the pins: pair (gate on
# an input), tail (gate on VCTRL), load (gate on VBP), poly, and for the
# devices hung on an output the name tells the node capacitor (XC) from the
# restorer dummy (XD).
proc mcml::cell {{path {}}} {
    variable netlist
    if {$path eq ""} {
        set path $netlist
    }
    set text [read_file $path]
    set ports {}
    set devices {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+dt_mcml\s+(.*)$} $line -> pins]} {
            set ports [string toupper $pins]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            break
        }
        if {![regexp -nocase {^x} $line]} {
            error "$path line $number: only subcircuit devices are expected: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters {}
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                if {![number $value]} {
                    error "$path line $number: $key is not a number: $value"
                }
                dict set parameters [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        set pins [string toupper [lrange $positional 0 end-1]]
        regsub {^sky130_fd_pr__} $model {} short
        set name [string toupper [lindex $words 0]]
        switch -glob -- $short {
            res_* {
                set role poly
            }
            pfet_* {
                if {[lindex $pins 1] ne "VBP"} {
                    error "$path line $number: PMOS $name has its gate on [lindex $pins 1], not VBP"
                }
                set role load
            }
            nfet_* {
                set gate [lindex $pins 1]
                if {$gate in {INP INN}} {
                    set role pair
                } elseif {$gate eq "VCTRL"} {
                    set role tail
                } elseif {$gate in {OUTP OUTN} && [string match XC* $name]} {
                    set role cap
                } elseif {$gate in {OUTP OUTN} && [string match XD* $name]} {
                    set role dummy
                } else {
                    error "$path line $number: no role for $name with its gate on $gate"
                }
            }
            default {
                error "$path line $number: unknown device model $model"
            }
        }
        lappend devices [dict create name $name role $role model $model \
            short $short pins $pins parameters $parameters]
    }
    if {$ports ne {INP INN OUTP OUTN VBP VCTRL VDD VSS}} {
        error "$path: no dt_mcml subcircuit with pins INP INN OUTP OUTN VBP VCTRL VDD VSS"
    }
    if {$inside} {
        error "$path: dt_mcml has no .ends"
    }
    foreach role {pair tail load poly} {
        if {![llength [devices $devices $role]]} {
            error "$path: dt_mcml has no $role device"
        }
    }
    return $devices
}

# Devices of one role, optionally only those whose drain (or first pin) is
# on the given node.
proc mcml::devices {cell role {node {}}} {
    set found {}
    foreach device $cell {
        if {[dict get $device role] ne $role} {
            continue
        }
        set pins [dict get $device pins]
        if {$node ne ""} {
            set drain [expr {$role eq "poly" ? [lindex $pins 1] : [lindex $pins 0]}]
            if {$drain ne $node && !($role in {cap dummy} && [lindex $pins 1] eq $node)} {
                continue
            }
        }
        lappend found $device
    }
    return $found
}

# One size a role: every finger must be alike. Returns w, l, fingers, model.
proc mcml::size {cell role {node OUTN}} {
    set list [devices $cell $role [expr {$role eq "tail" ? "" : $node}]]
    if {![llength $list]} {
        error "no $role device on $node"
    }
    set first [lindex $list 0]
    foreach device $list {
        foreach key {model parameters} {
            if {[dict get $device $key] ne [dict get $first $key]} {
                error "$role fingers [dict get $first name] and [dict get $device name] differ"
            }
        }
    }
    set parameters [dict get $first parameters]
    set result [dict create model [dict get $first short] fingers [llength $list] \
        names [lmap device $list {dict get $device name}]]
    foreach key {w l} {
        if {[dict exists $parameters $key]} {
            dict set result $key [dict get $parameters $key]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc mcml::vector {instance device figure} {
    set model sky130_fd_pr__[dict get $device short]
    return "@m.$instance.[string tolower [dict get $device name]].m$model\[$figure\]"
}

proc mcml::sum {instance devices figure} {
    set terms {}
    foreach device $devices {
        lappend terms [vector $instance $device $figure]
    }
    return [join $terms " + "]
}

# The replica is a whole dt_mcml with INP at VDD, so its OUTN (VR) is the low
# level of a stage carrying the full tail current. The ideal loop drives VBP
# through a slow RC, because a bare high-gain source on VBP chatters in the
# transient.
proc mcml::deck {corner vctrl cell} {
    variable netlist
    variable stages
    variable first
    variable last
    variable period
    variable high
    variable edge
    variable settle
    variable stop
    variable step
    variable v_sw
    variable loop_gain

    set poly [size $cell poly OUTN]
    set length [dict get $poly l]
    set lines [list "* MCML chain and replica at $corner, VCTRL $vctrl V" \
        [kit::header $corner] ".include $netlist" ""]

    lappend lines "* supplies and trigger" \
        "vsup vdd 0 {vdd}" \
        "vctl vctrl 0 $vctrl" \
        "vtp s_p 0 pulse(0 {vdd} 0 $edge $edge [expr {$high - $edge}] $period)" \
        "vtn s_n 0 pulse({vdd} 0 0 $edge $edge [expr {$high - $edge}] $period)" ""

    lappend lines "* chain"
    set input s_
    for {set stage 0} {$stage <= $stages} {incr stage} {
        lappend lines "x$stage ${input}p ${input}n s${stage}p s${stage}n vbp vctrl vdd 0 dt_mcml"
        set input s$stage
    }
    for {set stage $first} {$stage <= $last} {incr stage} {
        lappend lines "e$stage d$stage 0 s${stage}p s${stage}n 1"
    }
    lappend lines ""

    lappend lines "* replica half and ideal loop" \
        "xrep vdd 0 vrh vr vbp vctrl vdd 0 dt_mcml" \
        "bloop vbpx 0 v = max(0, min({vdd}, {vdd}/2 + $loop_gain*(v(vr) - ({vdd} - $v_sw))))" \
        "rloop vbpx vbp 1meg" \
        "cloop vbp 0 1n" ""

    lappend lines "* poly resistors at one and two lengths" \
        "xpoly1 vdd p1 0 sky130_fd_pr__[dict get $poly model] l=$length" \
        "vpoly1 p1 0 {vdd - $v_sw}" \
        "xpoly2 vdd p2 0 sky130_fd_pr__[dict get $poly model] l=[expr {2 * $length}]" \
        "vpoly2 p2 0 {vdd - $v_sw}" ""

    set tails [devices $cell tail]
    set loads [devices $cell load OUTN]
    set probe [lindex $loads 0]
    set values [list \
        op_vbp  "v(vbp)" \
        op_vr   "v(vr)" \
        op_vcs  "v(xrep.cs)" \
        op_it   [sum xrep $tails id] \
        op_ip   [sum xrep $loads id] \
        op_gm   [sum xrep $loads gm] \
        op_gds  [sum xrep $loads gds] \
        op_vth  [vector xrep $probe vth] \
        op_ir1  "i(vpoly1)" \
        op_ir2  "i(vpoly2)"]

    lappend lines .control op
    foreach {name expression} $values {
        lappend lines "let $name = $expression"
    }
    foreach {name expression} $values {
        lappend lines "echo \"value $name = \$&$name\""
    }

    # The last stage is timed from the first one's crossing, so a slow chain
    # cannot pair it with the edge of the previous period.
    set start [expr {$settle * $period}]
    set names {}
    lappend lines "tran $step $stop"
    lappend lines "meas tran rise_$first when v(d$first)=0 rise=1 td=$start" \
        "meas tran fall_$first when v(d$first)=0 fall=1 td=[expr {$start + $high}]" \
        "meas tran rise_$last when v(d$last)=0 rise=1 td=\$&rise_$first" \
        "meas tran fall_$last when v(d$last)=0 fall=1 td=\$&fall_$first"
    lappend names rise_$first fall_$first rise_$last fall_$last
    for {set stage 0} {$stage < $stages} {incr stage} {
        foreach side {p n} {
            foreach kind {max min} {
                lappend lines "meas tran ${kind}_$stage$side $kind v(s$stage$side)\
                    from=$start to=[expr {$start + $period}]"
                lappend names ${kind}_$stage$side
            }
        }
    }
    foreach name $names {
        lappend lines "echo \"value $name = \$&$name\""
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc mcml::names {} {
    variable stages
    variable first
    variable last
    set names {op_vbp op_vr op_vcs op_it op_ip op_gm op_gds op_vth op_ir1 op_ir2}
    foreach stage [list $first $last] {
        lappend names rise_$stage fall_$stage
    }
    for {set stage 0} {$stage < $stages} {incr stage} {
        foreach side {p n} {
            lappend names max_$stage$side min_$stage$side
        }
    }
    return $names
}

# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

# Reads the "value name = number" lines of one run. Every name must be there once
# with a plain number.
proc mcml::parse {text names} {
    return [kit::values $text $names {value\s+}]
}

# Turns the values of one run into the figures of the report.
proc mcml::figures {values vdd} {
    variable stages
    variable first
    variable last
    variable period
    variable v_sw
    variable rail

    foreach {name value} $values {
        set $name $value
    }
    if {$op_it <= 0} {
        error "tail current is not positive: $op_it A"
    }

    set delays {}
    foreach kind {rise fall} {
        set early [dict get $values ${kind}_$first]
        set late [dict get $values ${kind}_$last]
        set delay [expr {($late - $early) / ($last - $first)}]
        if {$delay <= 0 || $late - $early >= $period} {
            error "$kind crossings of stages $first and $last are out of order\
                ([format %.4g $early] s, [format %.4g $late] s)"
        }
        lappend delays $delay
    }
    set stage [expr {([lindex $delays 0] + [lindex $delays 1]) / 2}]

    # Stage 0 takes the rail-to-rail trigger, whose edges couple through the
    # pair's Cgd onto its outputs, so it is reported apart from the others.
    set swings {}
    set input {}
    for {set index 0} {$index < $stages} {incr index} {
        foreach side {p n} {
            set swing [expr {[dict get $values max_$index$side] - [dict get $values min_$index$side]}]
            if {$index == 0} {
                lappend input $swing
            } else {
                lappend swings $swing
            }
        }
    }

    set r_poly [expr {$v_sw / abs($op_ir1)}]
    set r_poly2 [expr {$v_sw / abs($op_ir2)}]
    set g_load [expr {1.0 / $r_poly + $op_gds}]
    set r_large [expr {($vdd - $op_vr) / $op_it}]
    set flag ok
    if {$op_vbp < $rail} {
        set flag vbp_low
    } elseif {$op_vbp > $vdd - $rail} {
        set flag vbp_high
    }
    return [dict create \
        vbp       $op_vbp \
        vr        $op_vr \
        vcs       $op_vcs \
        it        $op_it \
        ip        $op_ip \
        stage     $stage \
        rise      [lindex $delays 0] \
        fall      [lindex $delays 1] \
        swing_min [tcl::mathfunc::min {*}$swings] \
        swing_max [tcl::mathfunc::max {*}$swings] \
        swing_input [tcl::mathfunc::max {*}$input] \
        gain      [expr {$op_gm / $g_load}] \
        r_ratio   [expr {(1.0 / $g_load) / $r_large}] \
        vov_p     [expr {$vdd - $op_vbp - abs($op_vth)}] \
        r_poly    $r_poly \
        r_poly2   $r_poly2 \
        gm        $op_gm \
        gds       $op_gds \
        line      [expr {$::mcml::line_stages * $op_it}] \
        loop      $flag]
}

# ----------------------------------------------------------------------------
# VCTRL search
# ----------------------------------------------------------------------------

# One step of the search on the runs made so far (a dict of VCTRL to stage
# delay). Returns {run v} for the next run, {done v} for a point within the
# tolerance, {low v} / {high v} when the target lies past that end of the
# range, or {stuck v} with the nearest run when the bracket has closed to the
# 0.1 mV grid without meeting the tolerance. The delay falls as VCTRL rises; the next point comes from a linear
# fit of 1/delay, which follows I_T, between the nearest runs either side.
# The points must be in the order they were run.
proc mcml::next {points target low high tolerance} {
    foreach value [list $target $low $high $tolerance] {
        if {![string is double -strict $value]} {
            error "search setting '$value' is not a number"
        }
    }
    if {$low >= $high} {
        error "VCTRL range $low to $high V is empty"
    }
    dict for {vctrl delay} $points {
        if {![string is double -strict $delay] || $delay <= 0} {
            error "stage delay at VCTRL $vctrl V is not a positive number: '$delay'"
        }
    }
    foreach end [list $low $high] {
        if {![dict exists $points $end]} {
            return [list run $end]
        }
    }

    set best {}
    dict for {vctrl delay} $points {
        set miss [expr {abs($delay - $target)}]
        if {$best eq "" || $miss < $best_miss} {
            set best $vctrl
            set best_miss $miss
        }
    }
    if {$best_miss <= $tolerance} {
        return [list done $best]
    }
    if {$target > [dict get $points $low]} {
        return [list low $low]
    }
    if {$target < [dict get $points $high]} {
        return [list high $high]
    }

    set sorted [lsort -real -index 0 [lmap {vctrl delay} $points {list $vctrl $delay}]]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        lassign $left v_left d_left
        lassign $right v_right d_right
        if {$d_left >= $target && $d_right <= $target} {
            break
        }
    }
    if {!($d_left >= $target && $d_right <= $target)} {
        error "no bracket for $target in the runs made"
    }
    # Illinois step: when the last two runs fell on the same side, the end
    # that stayed is given half its weight, so that it is moved next.
    set f_left [expr {1.0 / $d_left - 1.0 / $target}]
    set f_right [expr {1.0 / $d_right - 1.0 / $target}]
    set recent [lrange [dict keys $points] 2 end]
    if {[llength $recent] >= 2} {
        set sides [lmap vctrl [lrange $recent end-1 end] {expr {[dict get $points $vctrl] > $target}}]
        if {[lindex $sides 0] == [lindex $sides 1]} {
            if {[lindex $sides 1]} {
                set f_right [expr {$f_right / 2}]
            } else {
                set f_left [expr {$f_left / 2}]
            }
        }
    }
    set fraction [expr {-$f_left / ($f_right - $f_left)}]
    set fraction [expr {min(0.95, max(0.05, $fraction))}]
    set vctrl [format %.4f [expr {$v_left + $fraction * ($v_right - $v_left)}]]
    if {[dict exists $points $vctrl] || $vctrl <= $v_left || $vctrl >= $v_right} {
        return [list stuck $best]
    }
    return [list run $vctrl]
}

# Runs the search for one target. The evaluator is called with a VCTRL and
# returns the stage delay; at most budget new runs are made. A search that
# runs out of its count returns its nearest run flagged unconverged.
proc mcml::search {evaluate points target low high tolerance budget} {
    set runs 0
    while {1} {
        lassign [next $points $target $low $high $tolerance] action vctrl
        if {$action ne "run"} {
            set status [dict get {done ok low low high high stuck unconverged} $action]
            return [dict create status $status vctrl $vctrl runs $runs points $points]
        }
        if {$runs >= $budget} {
            lassign [nearest $points $target] vctrl
            return [dict create status unconverged vctrl $vctrl runs $runs points $points]
        }
        incr runs
        dict set points $vctrl [{*}$evaluate $vctrl]
    }
}

proc mcml::nearest {points target} {
    set best {}
    dict for {vctrl delay} $points {
        if {$best eq "" || abs($delay - $target) < abs($best_delay - $target)} {
            set best $vctrl
            set best_delay $delay
        }
    }
    return [list $best $best_delay]
}

# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

# Returns the row with the largest (max) or smallest (min) value of a column.
# Ties go to the row listed first.
proc mcml::pick {order rows column} {
    return [kit::pick $order $rows $column]
}

# The row whose column lies farthest from a reference value.
proc mcml::farthest {rows columns reference} {
    set best {}
    foreach row $rows {
        foreach column $columns {
            set value [dict get $row $column]
            if {![number $value]} {
                error "$column is not a number: '$value'"
            }
            set distance [expr {abs($value - $reference)}]
            if {$best eq "" || $distance > $best_distance} {
                set best [list $row $column $value]
                set best_distance $distance
            }
        }
    }
    if {$best eq ""} {
        error "no rows to pick from"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Corner job
# ----------------------------------------------------------------------------

proc mcml::evaluate {corner folder cell vctrl} {
    variable cache
    if {[info exists cache($vctrl)]} {
        return [dict get $cache($vctrl) stage]
    }
    set vdd [dict get [kit::corner $corner] vdd]
    set text [kit::ngspice $folder [deck $corner $vctrl $cell]]
    set count [array size cache]
    file copy -force [file join $folder run.log] [file join $folder run_$count.log]
    if {[catch {figures [parse $text [names]] $vdd} figures]} {
        error "$corner VCTRL $vctrl V: $figures"
    }
    dict set figures vctrl $vctrl
    set cache($vctrl) $figures
    return [dict get $figures stage]
}

proc mcml::corner_job {corner scratch} {
    variable taus
    variable range
    variable tolerance
    variable budget
    variable cache
    variable result_columns
    array unset cache

    set cell [cell]
    set folder [file normalize [file join $scratch $corner]]
    file delete -force $folder
    file mkdir $folder
    lassign $range low high

    set points {}
    set rows {}
    foreach tau $taus {
        set target [expr {$tau / 2.0}]
        set evaluate [list apply {{corner folder cell vctrl} {
            expr {[mcml::evaluate $corner $folder $cell $vctrl] * 1e12}
        }} $corner $folder $cell]
        set result [search $evaluate $points $target $low $high $tolerance $budget]
        set points [dict get $result points]
        set row [dict merge $cache([dict get $result vctrl]) \
            [dict create corner $corner tau_ps $tau status [dict get $result status] \
                runs [dict get $result runs]]]
        dict for {key value} $row {
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                dict set row $key [format %.6g $value]
            }
        }
        lappend rows $row
    }

    set lines [header "MCML chain results at $corner"]
    lappend lines "# runs       [array size cache]"
    commit [dict create [file join $folder result.tsv] [write_table $lines $result_columns $rows]]
    return $rows
}

proc mcml::read_result {path} {
    variable result_columns
    if {[catch {read_table [read_file $path] $result_columns} rows]} {
        error "bad result $path: $rows"
    }
    foreach row $rows {
        dict for {column value} $row {
            if {$column ni {corner status loop} && ![number $value]} {
                error "bad result $path: $column is not a number: '$value'"
            }
        }
    }
    return $rows
}


# ----------------------------------------------------------------------------
# Kit mismatch parameters
# ----------------------------------------------------------------------------

# Reads the matching constants from the kit's global model file. The kit
# applies each one over sqrt(w l) of one device (um), so these are the
# single-device figures.
proc mcml::matching {} {
    variable matching
    if {![info exists matching]} {
        set matching [kit::matching {
        nfet sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt
        pfet sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
        poly sw_mm_sky130_fd_pr__res_high_po
        }]
    }
    return $matching
}

# ----------------------------------------------------------------------------
# Table lookups
# ----------------------------------------------------------------------------

# The gate voltage at which a device of width w carries a current, found by
# bisection on the table. The current must lie inside the tabulated vgs range.
proc mcml::vgs_at {device corner w l vds current} {
    return [gmid::vgs_carrying $device $corner $w $l $vds $current]
}

proc mcml::clip {device corner name value} {
    set axis [dict get [gmid::table $device $corner] $name]
    return [expr {min([lindex $axis end], max([lindex $axis 0], $value))}]
}

proc mcml::point {device corner w l vgs vds} {
    return [gmid::at $device $corner $w $l [clip $device $corner vgs $vgs] \
        [clip $device $corner vds $vds]]
}

# ----------------------------------------------------------------------------
# Node capacitance
# ----------------------------------------------------------------------------

# Capacitance on one output at a corner, from the table at the operating
# point of the run (CS of the replica, VBP). The pair gate and drain see
# their Cgd twice, because their other terminal moves the opposite way. The
# schematic figure leaves out Cdb and wiring: the netlist gives no diffusion
# area, so the schematic runs carry almost no drain junction.
proc mcml::capacitance {corner cell vcs vbp} {
    variable v_sw
    variable wiring
    set vdd [dict get [kit::corner $corner] vdd]
    set pair [size $cell pair]
    set load [size $cell load]
    set poly [size $cell poly]
    set process [dict get [kit::corner $corner] cap]

    # pair, on and off
    set parts {}
    foreach figure {cgg cgd cdb} {
        dict set parts pair_$figure 0.0
    }
    foreach {vgs vds} [list [expr {$vdd - $vcs}] [expr {$vdd - $v_sw - $vcs}] \
            [expr {$vdd - $v_sw - $vcs}] [expr {$vdd - $vcs}]] {
        set values [point [dict get $pair model] $corner [dict get $pair w] \
            [dict get $pair l] $vgs $vds]
        foreach figure {cgg cgd cdb} {
            dict set parts pair_$figure [expr {[dict get $parts pair_$figure] \
                + [dict get $pair fingers] * [dict get $values $figure] / 2.0}]
        }
    }

    # devices hung on the node
    foreach role {cap dummy} {
        set total 0.0
        if {[llength [devices $cell $role OUTN]]} {
            set device [size $cell $role]
            set values [point [dict get $device model] $corner [dict get $device w] \
                [dict get $device l] [expr {$vdd - $v_sw / 2.0}] 0]
            set total [expr {[dict get $device fingers] * [dict get $values cgg]}]
        }
        dict set parts $role $total
    }

    # loads at the middle of the swing
    set values [point [dict get $load model] $corner [dict get $load w] [dict get $load l] \
        [expr {$vdd - $vbp}] [expr {$v_sw / 2.0}]]
    dict set parts load_cgd [expr {[dict get $load fingers] * [dict get $values cgd]}]
    dict set parts load_cdb [expr {[dict get $load fingers] * [dict get $values cdb]}]

    # Half the body-to-substrate capacitance of the kit's poly resistor model
    # (area term 1.06e-4 pF/um2 over w by l + 2.08 um) sits on the output.
    dict set parts poly [expr {0.5 * 1.06e-16 * 0.69 * ([dict get $poly l] + 2.08)}]

    set schematic [expr {[dict get $parts pair_cgg] + 3 * [dict get $parts pair_cgd] \
        + [dict get $parts cap] + [dict get $parts dummy] + [dict get $parts load_cgd] \
        + [dict get $parts poly]}]
    set node [expr {$schematic + [dict get $parts pair_cdb] + [dict get $parts load_cdb] + $wiring}]
    dict set parts schematic $schematic
    dict set parts node $node
    return $parts
}


# ----------------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------------

# Adds C, k and the hand I_T to every result row, at the operating point of
# the run, and keeps the poly length of the run for the fit of R(l).
proc mcml::derive {cell rows} {
    variable v_sw
    set length [dict get [size $cell poly] l]
    set derived {}
    foreach row $rows {
        set parts [capacitance [dict get $row corner] $cell [dict get $row vcs] [dict get $row vbp]]
        set c_sch [dict get $parts schematic]
        set k [expr {[dict get $row stage] * [dict get $row it] / ($v_sw * $c_sch)}]
        dict set row k $k
        dict set row poly_l $length
        dict set row c_sch $c_sch
        dict set row c_node [dict get $parts node]
        dict set row c_cap [dict get $parts cap]
        dict set row it_hand [expr {$k * $v_sw * [dict get $parts node] / ([dict get $row tau_ps] * 0.5e-12)}]
        lappend derived $row
    }
    return $derived
}

# Node capacitance and tail current of a cell at each row's target delay,
# with the k of the run: it_sch at the schematic figure, it_hand at the node
# figure. The load's Cgd in triode grows steeply as VBP falls, so VBP is
# taken from the table at the predicted current and C worked out again, a
# fixed count of times.
proc mcml::predict {cell rows} {
    variable v_sw
    variable settle_steps
    set length [dict get [size $cell poly] l]
    set predicted {}
    foreach row $rows {
        set corner [dict get $row corner]
        set scale [expr {[dict get $row k] * $v_sw / ([dict get $row tau_ps] * 0.5e-12)}]
        set vbp [dict get $row vbp]
        for {set step 0} {$step <= $settle_steps} {incr step} {
            set parts [capacitance $corner $cell [dict get $row vcs] $vbp]
            set current [expr {$scale * [dict get $parts schematic]}]
            set vbp [dict get [load_point $cell $corner \
                [expr {$current - $v_sw / [poly_resistance $row $length]}]] vbp]
        }
        dict set row vbp_hand $vbp
        dict set row c_sch [dict get $parts schematic]
        dict set row c_node [dict get $parts node]
        dict set row c_cap [dict get $parts cap]
        dict set row it_sch $current
        dict set row it_hand [expr {$scale * [dict get $parts node]}]
        lappend predicted $row
    }
    return $predicted
}

proc mcml::select {rows column value} {
    set found {}
    foreach row $rows {
        if {[dict get $row $column] == $value} {
            lappend found $row
        }
    }
    return $found
}

proc mcml::rows_at {rows tau} {
    return [select $rows tau_ps $tau]
}

# A copy of the cell at other sizes, given as a dict of role to fingers, w
# and l. Each side of a role is rebuilt from its first device, so a cell can
# be evaluated at sizes not yet drawn.
proc mcml::resized {cell sizes} {
    set result {}
    set groups {}
    foreach device $cell {
        set role [dict get $device role]
        if {![dict exists $sizes $role]} {
            lappend result $device
            continue
        }
        set pins [dict get $device pins]
        set group [list $role [expr {$role eq "tail" ? "" : [lindex $pins [expr {$role in {pair load} ? 0 : 1}]]}]]
        if {$group in $groups} {
            continue
        }
        lappend groups $group
        set size [dict get $sizes $role]
        set parameters [dict get $device parameters]
        foreach key {w l} {
            if {[dict exists $parameters $key]} {
                dict set parameters $key [dict get $size $key]
            }
        }
        for {set index 1} {$index <= [dict get $size fingers]} {incr index} {
            lappend result [dict merge $device \
                [dict create name [dict get $device name]_$index parameters $parameters]]
        }
    }
    return $result
}

proc mcml::role_sizes {sizes} {
    set found {}
    foreach size $sizes {
        dict set found [dict get $size role] [dict filter $size key fingers w l]
    }
    return $found
}

# Poly resistance at a length, on the line through the two lengths run.
proc mcml::poly_resistance {row length} {
    set base [dict get $row poly_l]
    set slope [expr {([dict get $row r_poly2] - [dict get $row r_poly]) / $base}]
    return [expr {[dict get $row r_poly] + $slope * ($length - $base)}]
}

# One side's load carrying a current with V_SW across it: VBP, gm and gds
# from the table. A current below the zero-gate figure leaves the PMOS off,
# with VBP reported at the supply, and one above the full-gate figure is
# reported at the top of the table, which the drive check then flags.
proc mcml::load_point {cell corner current} {
    variable v_sw
    set load [size $cell load]
    set device [dict get $load model]
    set fingers [dict get $load fingers]
    set w [dict get $load w]
    set l [dict get $load l]
    set vdd [dict get [kit::corner $corner] vdd]
    set vds [clip $device $corner vds $v_sw]
    set bottom [lindex [dict get [gmid::table $device $corner] vgs] 0]
    set least [dict get [gmid::at $device $corner $w $l $bottom $vds] id]
    if {$current / $fingers <= $least} {
        return [dict create vbp $vdd gm 0.0 gds [expr {$fingers * [dict get \
            [gmid::at $device $corner $w $l $bottom $vds] gds]}]]
    }
    set top [lindex [dict get [gmid::table $device $corner] vgs] end]
    if {$current / $fingers >= [dict get [gmid::at $device $corner $w $l $top $vds] id]} {
        set vsg $top
    } else {
        set vsg [vgs_at $device $corner $w $l $vds [expr {$current / $fingers}]]
    }
    set point [gmid::at $device $corner $w $l $vsg $vds]
    return [dict create vbp [expr {$vdd - $vsg}] gm [expr {$fingers * [dict get $point gm]}] \
        gds [expr {$fingers * [dict get $point gds]}]]
}

# Swing sigma of one output at a row's corner and a tail current, from the
# tables and the kit's matching constants: tail current, poly and PMOS
# threshold, each weighted by its share of the output's conductance.
proc mcml::hand_sigma {cell row current} {
    variable v_sw
    set corner [dict get $row corner]
    set constants [matching]

    # tail
    set tail [size $cell tail]
    set device [dict get $tail model]
    set fingers [dict get $tail fingers]
    set vcs [clip $device $corner vds [dict get $row vcs]]
    set vgs [vgs_at $device $corner [dict get $tail w] [dict get $tail l] $vcs \
        [expr {$current / $fingers}]]
    set gm_id [dict get [gmid::at $device $corner [dict get $tail w] [dict get $tail l] $vgs $vcs] gm_id]
    set tail_sigma [expr {$gm_id * [dict get $constants nfet] \
        / sqrt($fingers * [dict get $tail w] * [dict get $tail l])}]

    # poly and load
    set r_poly [poly_resistance $row [dict get [size $cell poly] l]]
    set point [load_point $cell $corner [expr {$current - $v_sw / $r_poly}]]
    set g_poly [expr {1.0 / $r_poly}]
    set gain [expr {[dict get $point gm] / ($g_poly + [dict get $point gds])}]
    set poly [expr {$g_poly / ($g_poly + [dict get $point gds]) * [poly_sigma $cell]}]
    set load [size $cell load]
    set pmos [expr {$gain * [dict get $constants pfet] / $v_sw \
        / sqrt([dict get $load fingers] * [dict get $load w] * [dict get $load l])}]
    return [dict create tail $tail_sigma poly $poly pmos $pmos gain $gain vbp [dict get $point vbp] \
        total [expr {sqrt($tail_sigma ** 2 + $poly ** 2 + $pmos ** 2)}]]
}

# Tail: at the headroom corner and its 200 ps current, a saturation voltage of
# 2 / (gm/ID) must leave the margin under the CS voltage, and gm/ID times the
# kit's threshold sigma must stay within the tail's share of the swing sigma.
# The smallest area over the tabulated lengths and finger widths is taken,
# with two, four or six fingers.
proc mcml::size_tail {cell rows} {
    variable headroom
    variable sigma_tail
    set tail [size $cell tail]
    set device [dict get $tail model]
    set corner [dict get $headroom corner]
    set vcs [dict get $headroom vcs]
    set margin [dict get $headroom margin]
    set at_corner [select [rows_at $rows 200] corner $corner]
    if {![llength $at_corner]} {
        error "the tail is sized at $corner, which was not run"
    }
    set current [dict get [lindex $at_corner 0] it_hand]

    # A failing candidate is scored by its worse ratio to the two limits.
    set best {}
    foreach fingers {2 4 6} {
        foreach length [gmid::lengths $device $corner] {
            if {$length < 0.5} {
                continue
            }
            foreach finger [gmid::widths $device $corner] {
                set check [tail_check $device $corner $finger $length $fingers $vcs $current]
                if {$check eq ""} {
                    continue
                }
                lassign $check gm_id slack sigma
                set area [expr {$fingers * $finger * $length}]
                set score [expr {min($slack / $margin, $sigma_tail / $sigma)}]
                set passes [expr {$score >= 1}]
                if {$best eq ""
                    || ($passes && (![dict get $best passes] || $area < [dict get $best area]))
                    || (!$passes && ![dict get $best passes] && $score > [dict get $best score])} {
                    set best [dict create finger $finger length $length area $area passes $passes \
                        gm_id $gm_id slack $slack sigma $sigma score $score fingers $fingers]
                }
            }
        }
    }
    if {$best eq ""} {
        error "no tabulated tail carries [format %.3g $current] A at $corner"
    }
    set netlist [tail_check $device $corner [dict get $tail w] [dict get $tail l] \
        [dict get $tail fingers] $vcs $current]
    set note ""
    if {$netlist ne ""} {
        lassign $netlist gm_id slack sigma
        set note [format "gm/ID %.3g /V, margin %.0f mV, sigma %.3g %%" $gm_id \
            [expr {1e3 * $slack}] [expr {100 * $sigma}]]
    }
    return [dict create role tail model $device fingers [dict get $best fingers] \
        w [dict get $best finger] l [dict get $best length] margin [dict get $best slack] \
        need [format "margin >= %.0f mV and sigma <= %.3g %% at %.3g uA, %s;\
            chosen gm/ID %.3g /V, margin %.0f mV, sigma %.3g %%" \
            [expr {1e3 * $margin}] [expr {100 * $sigma_tail}] [expr {$current * 1e6}] $corner \
            [dict get $best gm_id] [expr {1e3 * [dict get $best slack]}] \
            [expr {100 * [dict get $best sigma]}]] \
        netlist_note $note]
}

proc mcml::tail_check {device corner finger length fingers vcs current} {
    if {[catch {vgs_at $device $corner $finger $length $vcs [expr {$current / $fingers}]} vgs]} {
        return {}
    }
    set gm_id [dict get [gmid::at $device $corner $finger $length $vgs $vcs] gm_id]
    set sigma [expr {$gm_id * [dict get [matching] nfet] / sqrt($fingers * $finger * $length)}]
    return [list $gm_id [expr {$vcs - 2.0 / $gm_id}] $sigma]
}

# Pair: the off side must carry no more than off_share of I_T with 300 mV
# across the inputs, at every corner and the 200 ps current. The tables have
# the source at the body, so the body effect of the raised CS is left out.
# The present finger is kept while it lies less than pair_slack above the
# need, so that rounding cannot toggle it between passes.
proc mcml::size_pair {cell rows} {
    variable v_sw
    variable off_share
    variable pair_slack
    set pair [size $cell pair]
    set device [dict get $pair model]
    set fingers [dict get $pair fingers]
    set length [dict get $pair l]
    set need 0.0
    set worst {}
    foreach row [rows_at $rows 200] {
        set corner [dict get $row corner]
        set vdd [dict get [kit::corner $corner] vdd]
        set vcs [dict get $row vcs]
        set current [dict get $row it_hand]
        set widths [gmid::widths $device $corner]
        set bottom [lindex $widths 0]
        set top [lindex $widths end]
        if {[split_voltage $device $corner $top $length $vdd $vcs $current $fingers] > $v_sw} {
            error "pair at $corner does not switch [format %.3g $current] A\
                in $v_sw V even at $fingers x $top um"
        }
        for {set step 0} {$step < 30} {incr step} {
            set middle [expr {($bottom + $top) / 2.0}]
            if {[split_voltage $device $corner $middle $length $vdd $vcs $current $fingers] > $v_sw} {
                set bottom $middle
            } else {
                set top $middle
            }
        }
        if {$top > $need} {
            set need $top
            set worst $corner
        }
    }
    set finger [dict get $pair w]
    if {$finger < $need || $finger >= $need + $pair_slack} {
        set finger [format %g [expr {ceil($need * 20 - 1e-6) / 20.0}]]
    }
    return [dict create role pair model $device fingers $fingers w $finger l $length \
        need [format "finger >= %.3g um for %.0f %% off current at %.0f mV, %s" \
            $need [expr {100 * $off_share}] [expr {1e3 * $v_sw}] $worst] netlist_note ""]
}

proc mcml::split_voltage {device corner finger length vdd vcs current fingers} {
    variable v_sw
    variable off_share
    set on [vgs_at $device $corner $finger $length [clip $device $corner vds [expr {$vdd - $v_sw - $vcs}]] \
        [expr {(1 - $off_share) * $current / $fingers}]]
    set off [vgs_at $device $corner $finger $length [clip $device $corner vds [expr {$vdd - $vcs}]] \
        [expr {$off_share * $current / $fingers}]]
    return [expr {$on - $off}]
}

# Poly: margin times the largest resistance needed (V_SW over the hand I_T at
# 300 ps) at every corner, with R(l) fitted through the two lengths run. The
# present length is kept while it lies less than poly_slack above the need.
proc mcml::size_poly {cell rows} {
    variable v_sw
    variable margin
    variable poly_slack
    variable reach
    set poly [size $cell poly]
    set need 0.0
    set worst {}
    foreach row [rows_at $rows 300] {
        set needed [expr {max($margin * $v_sw / [dict get $row it_hand], $reach * $v_sw / [dict get $row it_sch])}]
        set base [dict get $row poly_l]
        set slope [expr {([dict get $row r_poly2] - [dict get $row r_poly]) / $base}]
        set l [expr {$base + ($needed - [dict get $row r_poly]) / $slope}]
        if {$l > $need} {
            set need $l
            set worst [dict get $row corner]
            set worst_r $needed
        }
    }
    set chosen [dict get $poly l]
    if {$chosen < $need || $chosen >= $need + $poly_slack} {
        set chosen [format %g [expr {ceil($need * 2) / 2.0}]]
    }
    return [dict create role poly model [dict get $poly model] fingers [dict get $poly fingers] \
        w 0.69 l $chosen \
        need [format "l >= %.3g um for %.3g kohm, %s" $need [expr {$worst_r / 1e3}] $worst] \
        netlist_note ""]
}

# PMOS: at each length the width must carry the 200 ps schematic current
# less the poly's share with VBP at vbp_floor, and W L must keep the swing
# sigma within the limit at every row, with the gain, tail and poly terms of
# the cell as it stands. Of the lengths on the grid, the one that needs the
# least width is taken, so neither the drain nor W/L is larger than needed.
# The present size is kept while it meets both needs within load_slack of
# that width.
proc mcml::size_load {cell rows} {
    variable v_sw
    variable sigma_limit
    variable load_lengths
    variable load_slack
    set load [size $cell load]
    set device [dict get $load model]
    set constant [dict get [matching] pfet]

    # matching area
    set area 0.0
    set worst {}
    foreach row $rows {
        set sigma [hand_sigma $cell $row [dict get $row it_sch]]
        set allowed [expr {$sigma_limit ** 2 - [dict get $sigma tail] ** 2 - [dict get $sigma poly] ** 2}]
        if {$allowed <= 0} {
            error "tail and poly alone exceed the swing sigma limit at\
                [dict get $row corner], [dict get $row tau_ps] ps"
        }
        set need [expr {([dict get $sigma gain] * $constant / ($v_sw * sqrt($allowed))) ** 2}]
        if {$need > $area} {
            set area $need
            set worst [list [dict get $row corner] [dict get $row tau_ps] [dict get $sigma gain]]
        }
    }

    # least width over the length grid
    set best {}
    foreach length $load_lengths {
        lassign [drive_width $cell $rows $length] drive corner
        set width [expr {max($drive, $area / $length)}]
        if {$best eq "" || $width < [dict get $best width]} {
            set best [dict create length $length width $width drive $drive corner $corner]
        }
    }
    set length [dict get $best length]
    set drive [dict get $best drive]
    set width [dict get $best width]
    set fingers [load_fingers $width]
    set finger [format %g [expr {ceil($width / $fingers * 20 - 1e-6) / 20.0}]]

    # present size
    set present [expr {[dict get $load fingers] * [dict get $load w]}]
    set present_drive [lindex [drive_width $cell $rows [dict get $load l]] 0]
    if {$present >= $present_drive && $present * [dict get $load l] >= $area
            && $present <= $width * (1 + $load_slack)
            && [dict get $load fingers] == [load_fingers $present]} {
        set fingers [dict get $load fingers]
        set finger [dict get $load w]
        set length [dict get $load l]
        set drive $present_drive
    }
    lassign $worst corner tau gain
    return [dict create role load model $device fingers $fingers w $finger l $length \
        need [format "W >= %.3g um for drive at L %g (%s, 200 ps), W L >= %.3g um2 for a gain\
            of %.2f (%s, %s ps)" $drive $length [dict get $best corner] $area $gain $corner $tau] \
        netlist_note ""]
}

# Fingers a side for a total load width: the fewest, in pairs, that keep a
# finger within load_finger.
proc mcml::load_fingers {width} {
    variable load_finger
    return [expr {max(2, 2 * int(ceil($width / (2.0 * $load_finger) - 1e-9)))}]
}

# Width a side that carries the largest 200 ps need at one length, with the
# fingers that width takes. Returns the width and the corner that sets it.
proc mcml::drive_width {cell rows length} {
    variable v_sw
    variable vbp_floor
    set load [size $cell load]
    set device [dict get $load model]
    set length_poly [dict get [size $cell poly] l]
    set widest 0.0
    set driving {}
    foreach row [rows_at $rows 200] {
        set corner [dict get $row corner]
        set vgs [expr {[dict get [kit::corner $corner] vdd] - $vbp_floor}]
        set current [expr {[dict get $row it_sch] - $v_sw / [poly_resistance $row $length_poly]}]
        set bottom 0.0
        set top 40.0
        if {[carried $device $corner $top $length $vgs] < $current} {
            error [format "the load cannot carry %.3g uA at %s even at %g um, L %g" \
                [expr {$current * 1e6}] $corner $top $length]
        }
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($bottom + $top) / 2.0}]
            if {[carried $device $corner $middle $length $vgs] < $current} {
                set bottom $middle
            } else {
                set top $middle
            }
        }
        if {$top > $widest} {
            set widest $top
            set driving $corner
        }
    }
    return [list $widest $driving]
}

proc mcml::carried {device corner width length vgs} {
    variable v_sw
    set fingers [load_fingers $width]
    set finger [expr {max(0.42, $width / $fingers)}]
    return [expr {$fingers * [dict get [point $device $corner $finger $length $vgs $v_sw] id]}]
}

# Node capacitor: the width at its present length that brings the schematic
# node capacitance of the typical 200 ps row to c_target, found by bisection
# because the load's Cgd follows the current that C sets. The present width
# is kept while that figure lies within c_slack of the target, and the
# narrowest width is taken when even that leaves C above the target.
proc mcml::size_cap {cell rows} {
    variable c_target
    variable c_slack
    set cap [size $cell cap]
    set typical [select [rows_at $rows 200] corner tt]
    if {![llength $typical]} {
        error "the node capacitor is sized at tt, which was not run"
    }
    set row [lindex $typical 0]
    set present [cap_figure $cell $row [dict get $cap w]]
    set widths [gmid::widths [dict get $cap model] tt]
    set bottom [lindex $widths 0]
    set top [lindex $widths end]
    if {abs($present - $c_target) <= $c_slack} {
        set chosen [dict get $cap w]
        set width $chosen
    } elseif {[cap_figure $cell $row $bottom] >= $c_target} {
        set chosen [format %g $bottom]
        set width $bottom
    } else {
        if {[cap_figure $cell $row $top] < $c_target} {
            error [format "node capacitor cannot reach %.3g fF even at w = %g um" \
                [expr {$c_target * 1e15}] $top]
        }
        for {set step 0} {$step < 30} {incr step} {
            set middle [expr {($bottom + $top) / 2.0}]
            if {[cap_figure $cell $row $middle] < $c_target} {
                set bottom $middle
            } else {
                set top $middle
            }
        }
        set width [expr {($bottom + $top) / 2.0}]
        set chosen [format %g [expr {round($width * 20) / 20.0}]]
    }
    set reached [cap_figure $cell $row $chosen]
    return [dict create role cap model [dict get $cap model] fingers [dict get $cap fingers] \
        w $chosen l [dict get $cap l] \
        need [format "w = %.3g um at l %g for %.3g fF schematic at tt, 200 ps; %.3g fF at w = %s" \
            $width [dict get $cap l] [expr {$c_target * 1e15}] [expr {$reached * 1e15}] $chosen] \
        netlist_note ""]
}

proc mcml::cap_figure {cell row width} {
    set cap [size $cell cap]
    set trial [resized $cell [dict create cap [dict create fingers [dict get $cap fingers] \
        w $width l [dict get $cap l]]]]
    return [dict get [lindex [predict $trial [list $row]] 0] c_sch]
}

proc mcml::poly_sigma {cell} {
    set poly [size $cell poly]
    return [expr {[dict get [matching] poly] / sqrt(0.69 * ([dict get $poly l] + 0.247))}]
}

# Swing sigma of one output at a run's operating point: tail current, poly
# and PMOS threshold, each weighted by its share of the output's conductance.
proc mcml::swing_sigma {cell row corner} {
    variable v_sw
    set tail [size $cell tail]
    set load [size $cell load]
    set constants [matching]
    set device [dict get $tail model]
    set vcs [clip $device $corner vds [dict get $row vcs]]
    set point [gmid::at $device $corner [dict get $tail w] [dict get $tail l] \
        [clip $device $corner vgs [dict get $row vctrl]] $vcs]
    set tail_area [expr {[dict get $tail fingers] * [dict get $tail w] * [dict get $tail l]}]
    set tail_sigma [expr {[dict get $point gm_id] * [dict get $constants nfet] / sqrt($tail_area)}]
    set g_poly [expr {1.0 / [dict get $row r_poly]}]
    set share [expr {$g_poly / ($g_poly + [dict get $row gds])}]
    set poly [expr {$share * [poly_sigma $cell]}]
    set load_area [expr {[dict get $load fingers] * [dict get $load w] * [dict get $load l]}]
    set pmos [expr {[dict get $row gain] * [dict get $constants pfet] / sqrt($load_area) / $v_sw}]
    return [dict create tail $tail_sigma poly $poly pmos $pmos \
        total [expr {sqrt($tail_sigma ** 2 + $poly ** 2 + $pmos ** 2)}]]
}


# The roles are sized in turn on the cell as it stands, each on the sizes
# chosen before it, and the pass is repeated until no size moves, so the
# load's area follows its own gain and C follows the new pair and load. A
# pass that fails, or a count of passes that runs out, leaves the sizes of
# the first pass, which are the needs against the cell that was run.
proc mcml::hand {cell rows} {
    variable passes
    set roles {tail pair poly load}
    if {[llength [devices $cell cap OUTN]]} {
        lappend roles cap
    }
    set candidate $cell
    set previous [lmap role $roles {size_key [size $cell $role]}]
    set settled 0
    set trace {}
    set stopped ""
    set first {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set sizes {}
        if {[catch {
            foreach role $roles {
                set size [size_$role $candidate [predict $candidate $rows]]
                lappend sizes $size
                set candidate [resized $candidate [role_sizes [list $size]]]
            }
        } message]} {
            set stopped "pass $pass: $message"
            break
        }
        if {$pass == 1} {
            set first $sizes
        }
        lappend trace [lmap size $sizes {describe $size}]
        set key [lmap size $sizes {size_key $size}]
        if {$key eq $previous} {
            set settled 1
            break
        }
        set previous $key
    }
    if {![llength $first]} {
        error "hand sizing failed in its first pass: $stopped"
    }
    if {!$settled} {
        set sizes $first
    }
    if {[llength [devices $cell dummy OUTN]]} {
        set device [size $cell dummy]
        lappend sizes [dict create role dummy model [dict get $device model] \
            fingers [dict get $device fingers] w [dict get $device w] l [dict get $device l] \
            need "taken from the netlist" netlist_note ""]
    }
    return [dict create sizes $sizes settled $settled trace $trace stopped $stopped]
}

proc mcml::size_key {size} {
    set key [list [dict get $size fingers] [dict get $size l]]
    if {![string match res_* [dict get $size model]]} {
        lappend key [dict get $size w]
    }
    return $key
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

proc mcml::scaled {value factor {digits 4}} {
    return [format %.${digits}g [expr {$value * $factor}]]
}

proc mcml::report_rows {rows} {
    variable v_sw
    set lines {}
    foreach row $rows {
        set flags [lsearch -all -inline -not -exact [list [dict get $row status] \
            [dict get $row loop]] ok]
        lappend flags {*}[limit_flags $row]
        set flag [expr {[llength $flags] ? [join $flags ,] : "ok"}]
        lappend lines [dict create \
            corner     [dict get $row corner] \
            tau_ps     [dict get $row tau_ps] \
            vctrl_v    [format %.4f [dict get $row vctrl]] \
            vbp_v      [format %.4f [dict get $row vbp]] \
            it_ua      [scaled [dict get $row it] 1e6] \
            stage_ps   [scaled [dict get $row stage] 1e12 5] \
            swing_min_mv [scaled [dict get $row swing_min] 1e3] \
            swing_max_mv [scaled [dict get $row swing_max] 1e3] \
            swing_input_mv [scaled [dict get $row swing_input] 1e3] \
            c_sch_ff   [scaled [dict get $row c_sch] 1e15] \
            c_cap_ff   [scaled [dict get $row c_cap] 1e15] \
            k          [format %.3f [dict get $row k]] \
            gain       [format %.3f [dict get $row gain]] \
            r_ratio    [format %.3f [dict get $row r_ratio]] \
            vov_sw_mv  [scaled [expr {[dict get $row vov_p] - $v_sw}] 1e3] \
            r_poly_kohm [scaled [dict get $row r_poly] 1e-3] \
            line_ma    [scaled [dict get $row line] 1e3] \
            c_node_ff  [scaled [dict get $row c_node] 1e15] \
            it_node_ua [scaled [dict get $row it_hand] 1e6] \
            sigma_pct  [scaled [dict get $row total] 100 3] \
            runs       [dict get $row runs] \
            flag       $flag]
    }
    return $lines
}

# Rules that every run must meet besides its search: the swing floor of
# every stage, VBP within the op-amp's reach of both rails, and the swing
# sigma.
proc mcml::limit_flags {row} {
    variable swing_floor
    variable vbp_floor
    variable vbp_reach
    variable sigma_limit
    foreach key {swing_min vbp total} {
        if {![dict exists $row $key] || ![number [dict get $row $key]]} {
            error "row has no number in column '$key'"
        }
    }
    set vdd [dict get [kit::corner [dict get $row corner]] vdd]
    set flags {}
    if {[dict get $row swing_min] < $swing_floor} {
        lappend flags swing_low
    }
    if {[dict get $row vbp] > $vdd - $vbp_reach} {
        lappend flags vbp_reach
    }
    if {[dict get $row vbp] < $vbp_floor} {
        lappend flags vbp_floor
    }
    if {[dict get $row total] > $sigma_limit} {
        lappend flags sigma
    }
    return $flags
}

# The row whose VBP lies closest under its own supply, with that room added.
proc mcml::tightest {rows} {
    set room {}
    foreach row $rows {
        foreach key {corner vbp} {
            if {![dict exists $row $key]} {
                error "row has no column '$key'"
            }
        }
        if {![number [dict get $row vbp]]} {
            error "vbp is not a number: '[dict get $row vbp]'"
        }
        set vdd [dict get [kit::corner [dict get $row corner]] vdd]
        lappend room [dict merge $row [dict create room [expr {$vdd - [dict get $row vbp]}]]]
    }
    return [pick min $room room]
}

proc mcml::summary {rows report hand sizes options} {
    variable v_sw
    variable range
    variable wiring
    set lines [list "MCML delay-cell sizing summary" "Generator: sizing/[file tail $::mcml::script]" ""]
    lappend lines "Schematic chain runs at [join [dict get $options corners] {, }], VCTRL searched over\
        [lindex $range 0] to [lindex $range 1] V."
    lappend lines ""

    lappend lines "The VCTRL range over corners at each width is given in the following table."
    lappend lines "" [format "  %-8s %-22s %-22s %s" tau_ps "lowest VCTRL" "highest VCTRL" flagged]
    foreach tau $::mcml::taus {
        set at [rows_at $rows $tau]
        set low [pick min $at vctrl]
        set high [pick max $at vctrl]
        set flagged [lmap row [select_flagged [rows_at $report $tau]] {dict get $row corner}]
        lappend lines [format "  %-8s %-22s %-22s %s" $tau \
            "[format %.4f [dict get $low vctrl]] V [dict get $low corner]" \
            "[format %.4f [dict get $high vctrl]] V [dict get $high corner]" \
            [expr {[llength $flagged] ? [join $flagged {, }] : "none"}]]
    }
    lappend lines ""

    set small [pick min $rows gain]
    set large [pick max $rows gain]
    set least [pick min $rows line]
    set most [pick max $rows line]
    lassign [farthest $rows {swing_min swing_max} $v_sw] worst column value
    lappend lines "The extremes over every corner and width are given in the following table."
    lappend lines ""
    foreach {label row text} [list \
        "smallest replica gain" $small [format %.3f [dict get $small gain]] \
        "largest replica gain"  $large [format %.3f [dict get $large gain]] \
        "least line current"    $least "[scaled [dict get $least line] 1e3] mA" \
        "most line current"     $most "[scaled [dict get $most line] 1e3] mA" \
        "worst swing"           $worst "[scaled $value 1e3] mV ([string map {swing_ {}} $column])"] {
        lappend lines [format "  %-24s %-16s %s, %s ps" $label $text [dict get $row corner] \
            [dict get $row tau_ps]]
    }
    set highest [tightest $rows]
    set lowest [pick min $rows vbp]
    set spread [pick max $rows total]
    set share [lmap row $rows {dict merge $row [dict create share \
        [expr {[dict get $row c_cap] / [dict get $row c_sch]}]]}]
    set share_low [pick min $share share]
    set share_high [pick max $share share]
    foreach {label row text} [list \
        "highest VBP"           $highest "[format %.4f [dict get $highest vbp]] V\
            ([scaled [dict get $highest room] 1e3] mV under VDD)" \
        "lowest VBP"            $lowest "[format %.4f [dict get $lowest vbp]] V" \
        "worst swing sigma"     $spread "[scaled [dict get $spread total] 100 3] %" \
        "least capacitor share" $share_low "[scaled [dict get $share_low share] 100 3] % of C" \
        "most capacitor share"  $share_high "[scaled [dict get $share_high share] 100 3] % of C"] {
        lappend lines [format "  %-24s %-16s %s, %s ps" $label $text [dict get $row corner] \
            [dict get $row tau_ps]]
    }
    set input [pick max $rows swing_input]
    lappend lines "" "The input stage takes the trigger rail to rail, and its outputs swing up to\
        [scaled [dict get $input swing_input] 1e3] mV ([dict get $input corner], [dict get $input tau_ps] ps)\
        from the edges coupled through its pair. It is left out of the swing figures."
    lappend lines ""
    lappend lines "k is taken against the schematic node capacitance (no drain junction,\
        no wiring). The node figure adds the table Cdb and [scaled $wiring 1e15] fF of\
        assumed wiring, and the hand I_T is k V_SW C / t at that figure."
    if {$sizes eq "" && $hand ne ""} {
        lappend lines "" "Sizes were not written, because the hand sizing failed: $hand"
    } elseif {$sizes eq ""} {
        lappend lines "" "Sizes were not written, because the hand sizing needs every locked corner."
    } else {
        set differ {}
        foreach size $sizes {
            if {[dict get $size holds] ne "yes"} {
                lappend differ [dict get $size role]
            }
        }
        lappend lines "" "Hand sizing against the netlist: [expr {[llength $differ] ?\
            "differs for [join $differ {, }]" : "every size holds"}]."
        if {[dict get $hand settled]} {
            lappend lines "The joint sizing settled after [llength [dict get $hand trace]] passes."
        } else {
            set reason [expr {[dict get $hand stopped] eq "" ? "the count of\
                $::mcml::passes passes ran out" : "it stopped at [dict get $hand stopped]"}]
            lappend lines "The joint sizing did not settle ($reason), so sizes.tsv holds\
                the needs of its first pass. The passes are given in the following table."
            lappend lines "" [format "  %-5s %s" pass "tail, pair, poly, load, cap"]
            set pass 0
            foreach key [dict get $hand trace] {
                lappend lines [format "  %-5d %s" [incr pass] [join $key {, }]]
            }
        }
    }
    return "[join $lines \n]\n"
}

proc mcml::select_flagged {rows} {
    set found {}
    foreach row $rows {
        if {[dict get $row flag] ne "ok"} {
            lappend found $row
        }
    }
    return $found
}

proc mcml::describe {size} {
    if {[dict exists $size w]} {
        return "[dict get $size fingers] x [dict get $size w]/[dict get $size l]"
    }
    return "[dict get $size fingers] x l=[dict get $size l]"
}

# Compares each chosen size with the netlist's fingers of the same role.
proc mcml::size_rows {cell sizes} {
    set lines {}
    foreach size $sizes {
        set role [dict get $size role]
        set netlist [size $cell $role]
        set holds yes
        foreach key {model fingers w l} {
            if {![dict exists $netlist $key]} {
                continue
            }
            set mine [dict get $size $key]
            set theirs [dict get $netlist $key]
            if {[number $mine] ? $mine != $theirs : $mine ne $theirs} {
                set holds no
            }
        }
        set note [dict get $size netlist_note]
        lappend lines [dict create role $role model sky130_fd_pr__[dict get $size model] \
            fingers [dict get $size fingers] w [dict get $size w] l [dict get $size l] \
            netlist [describe $netlist] \
            holds $holds need "[dict get $size need][expr {$note eq "" ? "" : "; netlist $note"}]"]
    }
    return $lines
}

proc mcml::finish {options rows} {
    variable v_sw
    set cell [cell]
    set rows [derive $cell $rows]
    set sigmas {}
    foreach row $rows {
        lappend sigmas [dict merge $row [swing_sigma $cell $row [dict get $row corner]]]
    }
    set rows $sigmas
    set report [report_rows $rows]
    set out [dict get $options out]
    set files {}

    set lines [header "MCML chain runs, one row a corner and width"]
    lappend lines "# v_sw       $v_sw V, stage delay target tau/2, 400 MHz trigger, steady state of the third period" \
        "# swing      stages 1 to 9; the input stage is in swing_input_mv" \
        "# runs       new runs of the row's search; the two range ends count with the 200 ps row" \
        "# flag       search status, loop rail, swing_low under $::mcml::swing_floor V,\
            vbp_reach within $::mcml::vbp_reach V of VDD, vbp_floor under $::mcml::vbp_floor V,\
            sigma over $::mcml::sigma_limit"
    dict set files [file join $out report.tsv] [write_table $lines {corner tau_ps vctrl_v vbp_v it_ua stage_ps
        swing_min_mv swing_max_mv swing_input_mv c_sch_ff c_cap_ff k gain r_ratio vov_sw_mv r_poly_kohm line_ma
        c_node_ff it_node_ua sigma_pct runs flag} $report]

    set lines [header "Schematic VCTRL seeds for the trim searches"]
    dict set files [file join $out seeds.tsv] [write_table $lines {corner tau_ps vctrl vbp} \
        [lmap row $report {dict create corner [dict get $row corner] tau_ps [dict get $row tau_ps] \
            vctrl [dict get $row vctrl_v] vbp [dict get $row vbp_v]}]]

    set sizes {}
    set hand {}
    if {[llength [dict get $options corners]] == [llength [kit::corner_names]]
            && ![catch {hand $cell $rows} hand]} {
        set sizes [size_rows $cell [dict get $hand sizes]]
        set constants [matching]
        set lines [header "Hand-sized dt_mcml devices, one row a role (fingers a side)"]
        lappend lines "# matching   [dict get $constants nfet_name] [dict get $constants nfet],\
            [dict get $constants pfet_name] [dict get $constants pfet],\
            [dict get $constants poly_name] [dict get $constants poly]"
        lappend lines "# sigma      swing sigma limit $::mcml::sigma_limit, tail share $::mcml::sigma_tail"
        dict set files [file join $out sizes.tsv] [write_table $lines {role model fingers w l netlist holds need} $sizes]
    }
    dict set files [file join $out summary.txt] [summary $rows $report $hand $sizes $options]
    commit $files
    if {![llength $sizes]} {
        file delete [file join $out sizes.tsv]
    }
    return "mcml: wrote [join [lmap path [dict keys $files] {file tail $path}] {, }] in $out"
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc mcml::usage {} {
    return "usage: tclsh sizing/mcml.tcl ?--corner name,..? ?--out folder?\
        ?--scratch folder? ?--jobs n? ?--kit name?"
}

proc mcml::options {arguments} {
    variable root
    variable kits
    variable jobs_limit
    set options [dict create corners {} out [file join $root sizing mcml] \
        scratch [file join $root build mcml] jobs $jobs_limit kit sky130A job 0]
    foreach {option value} [kit::option_pairs $arguments {--corner --out --scratch --jobs --kit} \
            [usage] --job] {
        switch -- $option {
            --job {
                dict set options job 1
            }
            --corner {
                foreach name [split $value ,] {
                    if {$name eq ""} {
                        error "empty corner name in '$value'"
                    }
                    dict lappend options corners $name
                }
            }
            --jobs {
                dict set options jobs [kit::jobs $value $jobs_limit]
            }
            default {
                dict set options [string range $option 2 end] $value
            }
        }
    }
    if {[dict get $options kit] ni $kits} {
        error "unknown kit '[dict get $options kit]' (known: [join $kits {, }])"
    }
    if {![llength [dict get $options corners]]} {
        dict set options corners [kit::corner_names]
    }
    foreach corner [dict get $options corners] {
        kit::corner $corner
    }
    set ordered {}
    foreach corner [kit::corner_names] {
        if {$corner in [dict get $options corners]} {
            lappend ordered $corner
        }
    }
    dict set options corners $ordered
    foreach key {out scratch} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

# ----------------------------------------------------------------------------
# Corner jobs
# ----------------------------------------------------------------------------

proc mcml::run_corners {options} {
    variable script
    set jobs {}
    foreach corner [dict get $options corners] {
        lappend jobs [list $corner [list [info nameofexecutable] $script --job --corner $corner \
            --scratch [dict get $options scratch] --kit [dict get $options kit]]]
    }
    lassign [kit::pool mcml [dict get $options jobs] $jobs] failed waiting
    if {[llength $failed]} {
        error "[llength $failed] corner runs failed ([join $failed {, }]),\
            $waiting not started"
    }
    set rows {}
    foreach corner [dict get $options corners] {
        lappend rows {*}[read_result [file join [dict get $options scratch] $corner result.tsv]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc mcml::main {arguments} {
    if {[catch {options $arguments} options]} {
        puts stderr "mcml: $options"
        exit 2
    }
    if {[catch {kit::library} message]} {
        puts stderr "mcml: $message"
        exit 2
    }

    # Single corner, run in this process
    if {[dict get $options job]} {
        set corner [lindex [dict get $options corners] 0]
        if {[llength [dict get $options corners]] != 1} {
            puts stderr "mcml: --job takes exactly one corner"
            exit 2
        }
        set begin [clock milliseconds]
        if {[catch {corner_job $corner [dict get $options scratch]} rows]} {
            puts stderr $rows
            exit 1
        }
        set runs [llength [glob -nocomplain -directory [file join [dict get $options scratch] $corner] run_*.log]]
        puts [format "%-13s %3d runs %6.1f s" $corner $runs \
            [expr {([clock milliseconds] - $begin) / 1000.0}]]
        exit 0
    }

    # Tables first, so that a missing one stops the program before the runs
    if {[llength [dict get $options corners]] == [llength [kit::corner_names]]} {
        foreach corner [dict get $options corners] {
            foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
                if {[catch {gmid::table $device $corner} message]} {
                    puts stderr "mcml: $message"
                    exit 2
                }
            }
        }
    }

    set begin [clock milliseconds]
    if {[catch {finish $options [run_corners $options]} message]} {
        puts stderr "mcml: $message"
        exit 1
    }
    puts $message
    puts [format "mcml: done in %.1f s" [expr {([clock milliseconds] - $begin) / 1000.0}]]
    exit 0
}

package provide dubtile::mcml 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq $::mcml::script} {
    mcml::main $::argv
}
