# ============================================================================
# restore.tcl    restorer and edge-gate sizing and schematic runs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval restore {
    namespace import ::kit::number ::kit::read_file ::kit::read_table ::kit::write_table ::kit::commit
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    # Tap train: linear ramps of 75 ps give 60 ps from 10 to 90 %
    variable period    2.5e-9
    variable high      1.25e-9
    variable ramp      75e-12
    variable swing     0.3
    variable first     0.2e-9
    variable settle    2
    variable step      5e-12
    variable taus      {200 300}
    variable loads     {30 60}

    # Bench: restorers 0 to 3 and gates 1 to 3, so that slice 2 and both
    # of its taps carry every load they have in the synthesizer
    variable restorers 4
    variable slice     2

    # Bias, supply run and budget
    variable unit_current  10e-6
    variable supply        1.5
    variable static_budget 140e-6

    # Level limits as fractions of VDD
    variable low_limit  0.1
    variable high_limit 0.9

    # Combiner pair that C and CB steer (sizing/combiner.tcl) at the
    # monocycle's tap current. The gate load is its 20 fF with 10 fF of
    # wiring, and twice that as the check load.
    variable combiner {w 4 l 0.15 fingers 4 current 0.8e-3 share 0.01 drop 0.35}

    variable jobs_limit 3
}

# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

namespace eval restore {
    # cell          instance  device          w     l     fingers
    variable sizes {
        dt_restore   XPAIRP    nfet_01v8_lvt   1     0.15  2
        dt_restore   XPAIRN    nfet_01v8_lvt   1     0.15  2
        dt_restore   XTAIL     nfet_01v8_lvt   1.5   0.5   6
        dt_restore   XLOADP    pfet_01v8_lvt   4     0.35  1
        dt_restore   XLOADN    pfet_01v8_lvt   4     0.35  1
        dt_restore   XCOPYX    pfet_01v8_lvt   4     0.35  2
        dt_restore   XCOPYY    pfet_01v8_lvt   4     0.35  2
        dt_restore   XSINKX    nfet_01v8_lvt   1     0.15  2
        dt_restore   XSINKY    nfet_01v8_lvt   1     0.15  2
        dt_restore   XINV1P    pfet_01v8_lvt   1     0.35  1
        dt_restore   XINV1N    nfet_01v8_lvt   0.6   0.15  1
        dt_restore   XINV2P    pfet_01v8_lvt   2.5   0.35  1
        dt_restore   XINV2N    nfet_01v8_lvt   1.5   0.15  1
        dt_restore   XINV3P    pfet_01v8_lvt   3     0.35  2
        dt_restore   XINV3N    nfet_01v8_lvt   2     0.15  2
        dt_restore   XINV4P    pfet_01v8_lvt   4     0.35  6
        dt_restore   XINV4N    nfet_01v8_lvt   1.5   0.15  2
        dt_restore   XINV5P    pfet_01v8_lvt   1.5   0.35  1
        dt_restore   XINV5N    nfet_01v8_lvt   1     0.15  1
        dt_edge      XPASS     pfet_01v8_lvt   4     0.35  2
        dt_edge      XPULL     nfet_01v8_lvt   1.5   0.15  1
        dt_edge_bar  XRAISE    pfet_01v8_lvt   1     0.35  1
        dt_edge_bar  XPASS     pfet_01v8_lvt   3     0.35  2
    }

    # Pins of each instance: drain, gate, source, body. The INP side
    # sources Y and the INN side sinks it through X, so Y rises with the tap.
    # The dt_edge pass device has its body on A, so that C follows T(n-1)
    # without body effect; in normal order A never lies below C while it
    # conducts. The dt_edge_bar pass device keeps its body at VDD, because a
    # well on CB would be forward-biased from B at the end of every pulse.
    variable cells {
        dt_restore {
            ports  {INP INN T TB VBN VDD VSS}
            XPAIRP {DP INP CS VSS}
            XPAIRN {DN INN CS VSS}
            XTAIL  {CS VBN VSS VSS}
            XLOADP {DP DP VDD VDD}
            XLOADN {DN DN VDD VDD}
            XCOPYX {X DN VDD VDD}
            XCOPYY {Y DP VDD VDD}
            XSINKX {X X VSS VSS}
            XSINKY {Y X VSS VSS}
            XINV1P {N1 Y VDD VDD}
            XINV1N {N1 Y VSS VSS}
            XINV2P {N2 N1 VDD VDD}
            XINV2N {N2 N1 VSS VSS}
            XINV3P {N3 N2 VDD VDD}
            XINV3N {N3 N2 VSS VSS}
            XINV4P {T N3 VDD VDD}
            XINV4N {T N3 VSS VSS}
            XINV5P {TB N2 VDD VDD}
            XINV5N {TB N2 VSS VSS}
        }
        dt_edge {
            ports  {A B C VDD VSS}
            XPASS  {C B A A}
            XPULL  {C B VSS VSS}
        }
        dt_edge_bar {
            ports  {A AB B CB VDD VSS}
            XRAISE {CB A VDD VDD}
            XPASS  {CB AB B VDD}
        }
    }

    variable comments {
        XPAIRP "input pair" XTAIL "tail on VBN" XLOADP "diode loads" XCOPYX "copies to X and Y"
        XSINKX "NMOS mirror to Y" XINV1P "inverter chain" XINV5P "complement driver" XPASS "pass device" XPULL "pull-down"
        XRAISE "pull-up"
    }
}

# ----------------------------------------------------------------------------
# Files and tables
# ----------------------------------------------------------------------------

proc restore::header {title} {
    variable script
    return [kit::heading $title $script]
}

# ----------------------------------------------------------------------------
# Sizes and cells
# ----------------------------------------------------------------------------

proc restore::size_rows {{table {}}} {
    variable sizes
    if {$table eq ""} {
        set table $sizes
    }
    return [kit::size_rows $table {nfet_01v8_lvt pfet_01v8_lvt}]
}

proc restore::size {cell instance {table {}}} {
    return [kit::size_of [size_rows $table] $cell $instance]
}

# Width of every finger of an instance, in um
proc restore::width {cell instance {table {}}} {
    set row [size $cell $instance $table]
    return [expr {[dict get $row w] * [dict get $row fingers]}]
}

# Drain and source areas as the gm/ID sweep drew them, so a schematic run
# carries the same junctions as the tables.
proc restore::geometry {w} {
    set area [format %.4g [expr {0.29 * $w}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc restore::device_line {name pins device w l} {
    return "$name [join $pins] sky130_fd_pr__$device w=$w l=$l [geometry $w]"
}

proc restore::cells_text {{table {}}} {
    variable cells
    variable comments
    variable script
    set lines [list "* [string repeat = 76]" "* cells.spice    restorer and edge gates of one tap slice" \
        "* [string repeat = 76]" "* generator  sizing/[file tail $script]" ""]
    dict for {cell pins} $cells {
        lappend lines ".subckt $cell [dict get $pins ports]"
        dict for {instance nodes} $pins {
            if {$instance eq "ports"} {
                continue
            }
            if {[dict exists $comments $instance]} {
                lappend lines "" "* [dict get $comments $instance]"
            }
            set row [size $cell $instance $table]
            for {set finger 1} {$finger <= [dict get $row fingers]} {incr finger} {
                lappend lines [device_line $instance$finger $nodes [dict get $row device] \
                    [dict get $row w] [dict get $row l]]
            }
        }
        lappend lines "" ".ends $cell" ""
    }
    return [join $lines \n]
}

# Tail design current: the bias unit is one tail finger
proc restore::tail_current {{table {}}} {
    variable unit_current
    return [expr {$unit_current * [dict get [size dt_restore XTAIL $table] fingers]}]
}

proc restore::mirror_ratio {{table {}}} {
    return [expr {double([width dt_restore XCOPYY $table]) / [width dt_restore XLOADN $table]}]
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# Matrix points, locked corners at their own supply, and the locked corners
# forced to the budget supply. The typical corner is already at 1.5 V, so it
# has no supply point of its own.
proc restore::points {} {
    variable supply
    set points {}
    dict for {name point} [kit::matrix] {
        dict set points $name [dict merge $point [dict create name $name kind matrix]]
    }
    foreach name [kit::corner_names] {
        set corner [kit::corner $name]
        dict set points $name [dict merge $corner [dict create name $name kind corner]]
        if {[dict get $corner vdd] != $supply} {
            dict set points ${name}_supply [dict merge $corner \
                [dict create name ${name}_supply kind supply vdd $supply]]
        }
    }
    return $points
}

# The supply run that belongs to a locked corner
proc restore::supply_point {corner} {
    variable supply
    if {[dict get [kit::corner $corner] vdd] == $supply} {
        return $corner
    }
    return ${corner}_supply
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Tap crossings of the slice in the measured period: a and b are the rising
# crossings of taps n-1 and n, af and bf their falling ones.
proc restore::times {tau} {
    variable first
    variable slice
    variable settle
    variable period
    variable high
    set delay [expr {$tau * 1e-12}]
    set a [expr {$first + ($slice - 1) * $delay + $settle * $period}]
    set b [expr {$a + $delay}]
    return [dict create a $a b $b af [expr {$a + $high}] bf [expr {$b + $high}] \
        stop [expr {$b + $period + 0.1e-9}]]
}

proc restore::seconds {value} {
    return [format %.5g $value]
}

# A crossing that may be missing: it is measured only when the node starts
# on the near side of the level and passes it inside the window, and a flag
# says whether it was found. A failed meas would stop the run.
proc restore::crossing {name node level sense from to {analysis tran}} {
    set kind [expr {$sense eq "rise" ? "max" : "min"}]
    set near [expr {$sense eq "rise" ? "<" : ">"}]
    set far [expr {$sense eq "rise" ? ">" : "<"}]
    set start [expr {$analysis eq "tran" ? "td" : "from"}]
    set value [expr {[number $level] ? $level : "\$&$level"}]
    return [list \
        "meas $analysis ${name}_begin find $node at=$from" \
        "meas $analysis ${name}_peak $kind $node from=$from to=$to" \
        "if ${name}_begin $near $level & ${name}_peak $far $level" \
        "meas $analysis $name when $node=$value $sense=1 $start=$from" \
        "let ${name}_found = 1" \
        "else" \
        "let $name = 0" \
        "let ${name}_found = 0" \
        "end"]
}

# A crossing measured only when an earlier one was found, inside the span
# that follows it
proc restore::after_crossing {name node level sense earlier span} {
    return [concat [list "if ${earlier}_found > 0.5" "let ${name}_from = $earlier + 1e-12" \
            "let ${name}_to = $earlier + $span"] \
        [crossing $name $node $level $sense "\$&${name}_from" "\$&${name}_to"] \
        [list "else" "let $name = 0" "let ${name}_found = 0" "end"]]
}

# Measurement lines of one transient and the names they print, with the
# load's role (main or check) as suffix.
proc restore::plan {tau vdd load} {
    variable high
    variable period
    variable loads
    set suffix [expr {$load == [lindex $loads 0] ? "_main" : "_check"}]
    set mid [format %.6g [expr {$vdd / 2.0}]]
    set moments [times $tau]
    dict with moments {}
    set window [expr {$a - 0.1e-9}]
    set lines {}
    set names {}

    # restorer crossings
    foreach tap {1 2} rise [list $a $b] fall [list $af $bf] {
        foreach {node sense start} [list t rise $rise t fall $fall tb fall $rise tb rise $fall] {
            set name $node$tap[string index $sense 0]$suffix
            lappend lines {*}[crossing $name v($node$tap) $mid $sense [seconds $start] \
                [seconds [expr {$start + $high}]]]
            lappend names $name ${name}_found
        }
    }

    # restorer levels at the end of each state
    foreach {name node time} [list y_low v(xr2.y) $b y_high v(xr2.y) $bf t_low v(t2) $b \
            t_high v(t2) $bf tb_high v(tb2) $b tb_low v(tb2) $bf] {
        lappend lines "meas tran $name$suffix find $node at=[seconds $time]"
        lappend names $name$suffix
    }

    # Gate levels in the four input states, each taken at the middle of the
    # state as the restored taps bound it. The restorer falls slower than it
    # rises, so the states are not where the tap crossings put them. A
    # crossing that is missing falls back to its tap crossing.
    set bounds {}
    foreach {name fallback} [list t1r $a t2r $b t1f $af t2f $bf] {
        lappend lines "if $name${suffix}_found > 0.5" "let at_$name = $name$suffix" \
            "else" "let at_$name = [seconds $fallback]" "end"
    }
    lappend lines "let sample00 = (at_t2f - [seconds $period] + at_t1r) / 2" \
        "let sample11 = (at_t2r + at_t1f) / 2" "let sample01 = (at_t1f + at_t2f) / 2"
    foreach state {00 11 01} {
        foreach node {c cb} {
            lappend lines "meas tran $node$state$suffix find v(${node}2) at=\$&sample$state"
            lappend names $node$state$suffix
        }
    }
    lappend lines "meas tran c10$suffix max v(c2) from=[seconds $a] to=[seconds $bf]" \
        "meas tran cb10$suffix min v(cb2) from=[seconds $a] to=[seconds $bf]"
    lappend names c10$suffix cb10$suffix

    # Gate crossings at the middle of each node's own swing, because CB's
    # degraded low can sit above VDD/2 at 1.3 V and low temperature. C and
    # CB turn back when T(n) rises, so their second edges are looked for in
    # the half period after its crossing.
    lappend lines "let c_up$suffix = (c00$suffix + c10$suffix) / 2" \
        "let c_down$suffix = (c10$suffix + c11$suffix) / 2" \
        "let cb_down$suffix = (cb00$suffix + cb10$suffix) / 2" \
        "let cb_up$suffix = (cb10$suffix + cb11$suffix) / 2"
    lappend lines {*}[crossing cr$suffix v(c2) c_up$suffix rise [seconds $a] [seconds $af]]
    lappend lines {*}[after_crossing cf$suffix v(c2) c_down$suffix fall t2r$suffix [seconds $high]]
    lappend lines {*}[crossing cbf$suffix v(cb2) cb_down$suffix fall [seconds $a] [seconds $af]]
    lappend lines {*}[after_crossing cbr$suffix v(cb2) cb_up$suffix rise t2r$suffix [seconds $high]]
    lappend names cr$suffix cr${suffix}_found cf$suffix cf${suffix}_found \
        cbf$suffix cbf${suffix}_found cbr$suffix cbr${suffix}_found

    # pulse crossings
    lappend lines "let pulse$suffix = v(c2) - v(cb2)"
    lappend lines {*}[crossing xs$suffix pulse$suffix 0 rise [seconds $a] [seconds $af]]
    lappend lines {*}[after_crossing xe$suffix pulse$suffix 0 fall xs$suffix [seconds $high]]
    lappend names xs$suffix xs${suffix}_found xe$suffix xe${suffix}_found

    # supply currents over one period
    lappend lines "let islice$suffix = -(vr2#branch + vg2#branch)" \
        "let irestore$suffix = -vr2#branch" "let igates$suffix = -vg2#branch"
    foreach name {slice restore gates} {
        lappend lines "meas tran $name$suffix avg i$name$suffix from=[seconds $window]\
            to=[seconds [expr {$window + $period}]]"
        lappend names $name$suffix
    }
    return [list $lines $names]
}

# Operating points: the restorer at the input common mode for headroom and
# one restorer held in each state for its static current
proc restore::operating_plan {} {
    set lines {op}
    set names {}
    foreach {role instance} {tail xtail1 pair xpairp1} {
        foreach figure {vds vdsat} {
            set name ${role}_$figure
            lappend lines "let $name = @m.xop.$instance.msky130_fd_pr__nfet_01v8_lvt\[$figure\]"
            lappend names $name
        }
    }
    lappend lines "let static_high = -vsh#branch" "let static_low = -vsl#branch"
    lappend names static_high static_low
    lappend lines {*}[echo $names]
    return [list $lines $names]
}

# The differential that leaves share of the combiner's tail current in its
# low side, from a sweep of the low gate with the high gate at VDD and the
# drains at the output common mode.
proc restore::split_deck {point} {
    variable combiner
    set vdd [dict get $point vdd]
    set low [format %.4g [expr {$vdd - 1.2}]]
    set level [format %g [expr {[dict get $combiner share] * [dict get $combiner current]}]]
    set lines [list "* Combiner pair steering split, [dict get $point process] $vdd V\
        [dict get $point temp] C" [kit::header_for $point] "" \
        "vcd cdrain 0 {vdd - [dict get $combiner drop]}" "vch chigh 0 {vdd}" "vcl clow 0 {vdd}" \
        "voff cdrain coff 0" "icomb csource 0 [format %g [dict get $combiner current]]"]
    for {set finger 1} {$finger <= [dict get $combiner fingers]} {incr finger} {
        lappend lines [device_line xon$finger {cdrain chigh csource 0} nfet_01v8_lvt \
                [dict get $combiner w] [dict get $combiner l]] \
            [device_line xoff$finger {coff clow csource 0} nfet_01v8_lvt \
                [dict get $combiner w] [dict get $combiner l]]
    }
    lappend lines "" .control "dc vcl $low [format %.4g $vdd] 0.002" "let ioff = voff#branch" \
        {*}[crossing split_at ioff $level rise $low [format %.4g $vdd] dc] \
        "let split = $vdd - split_at" "let split_found = split_at_found" \
        {*}[echo {split split_found}] .endc .end
    return [join $lines \n]
}

proc restore::echo {names} {
    return [lmap name $names {format {echo "value %s = $&%s"} $name $name}]
}

proc restore::names {tau vdd} {
    variable loads
    set names [lindex [operating_plan] 1]
    foreach load $loads {
        lappend names {*}[lindex [plan $tau $vdd $load] 1]
    }
    return $names
}

proc restore::pulse {from to delay} {
    variable ramp
    variable high
    variable period
    set width [expr {$high - $ramp}]
    return "pulse($from $to [seconds $delay] [seconds $ramp] [seconds $ramp] [seconds $width] [seconds $period])"
}

proc restore::deck {point tau cells} {
    variable restorers
    variable first
    variable ramp
    variable swing
    variable unit_current
    variable step
    variable loads
    variable high
    set vdd [dict get $point vdd]
    set tail [size dt_restore XTAIL]
    set lines [list "* Restorers and edge gates, [dict get $point process] [dict get $point vdd] V\
        [dict get $point temp] C, tau $tau ps" [kit::header_for $point] ".include $cells" ""]

    lappend lines "* supplies, one a restorer and one a gate pair"
    for {set tap 0} {$tap < $restorers} {incr tap} {
        lappend lines "vr$tap vddr$tap 0 {vdd}"
    }
    for {set gate 1} {$gate < $restorers} {incr gate} {
        lappend lines "vg$gate vddg$gate 0 {vdd}"
    }
    lappend lines "vo vddo 0 {vdd}" ""

    lappend lines "* bias unit, one tail finger" \
        "ibias 0 vbn [format %g $unit_current]" \
        [device_line xbias {vbn vbn 0 0} nfet_01v8_lvt [dict get $tail w] [dict get $tail l]] ""

    # The ramps are linear, so a 50 % crossing falls half a ramp after
    # the start of each edge.
    lappend lines "* taps and restorers"
    for {set tap 0} {$tap < $restorers} {incr tap} {
        set delay [expr {$first + $tap * $tau * 1e-12 - $ramp / 2}]
        lappend lines "vp$tap inp$tap 0 [pulse "{vdd - $swing}" "{vdd}" $delay]" \
            "vn$tap inn$tap 0 [pulse "{vdd}" "{vdd - $swing}" $delay]" \
            "xr$tap inp$tap inn$tap t$tap tb$tap vbn vddr$tap 0 dt_restore"
    }
    lappend lines ""

    lappend lines "* gates and pair loads"
    set load [lindex $loads 0]
    for {set gate 1} {$gate < $restorers} {incr gate} {
        set before [expr {$gate - 1}]
        lappend lines "xe$gate t$before t$gate c$gate vddg$gate 0 dt_edge" \
            "xb$gate t$before tb$before t$gate cb$gate vddg$gate 0 dt_edge_bar" \
            "cc$gate c$gate 0 ${load}f" "ccb$gate cb$gate 0 ${load}f"
    }
    lappend lines ""

    lappend lines "* restorers at the input common mode and in each state" \
        "vcm cm 0 {vdd - $swing / 2}" "vtop top 0 {vdd}" "vlow low 0 {vdd - $swing}" \
        "xop cm cm tmid tbmid vbn vddo 0 dt_restore" \
        "vsh vddh 0 {vdd}" "xhigh top low thigh tbhigh vbn vddh 0 dt_restore" \
        "vsl vddl 0 {vdd}" "xlow low top tlow tblow vbn vddl 0 dt_restore" ""

    set stop [dict get [times $tau] stop]
    lassign [operating_plan] operating
    lappend lines .control {*}$operating
    foreach load $loads {
        if {$load != [lindex $loads 0]} {
            for {set gate 1} {$gate < $restorers} {incr gate} {
                lappend lines "alter cc$gate ${load}f" "alter ccb$gate ${load}f"
            }
        }
        lassign [plan $tau $vdd $load] measures names
        lappend lines "tran [seconds $step] [seconds $stop]" {*}$measures {*}[echo $names]
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

proc restore::parse {text tau vdd {names {}}} {
    if {$names eq ""} {
        set names [names $tau $vdd]
    }
    set values [kit::values $text $names {value\s+}]
    dict for {name value} $values {
        if {[string match *_found $name] && $value != 0 && $value != 1} {
            error "flag $name is neither 0 nor 1: $value"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Figures and flags
# ----------------------------------------------------------------------------

# A crossing time, or empty when it was not found
proc restore::found {values name} {
    if {[dict get $values ${name}_found] > 0.5} {
        return [dict get $values $name]
    }
    return {}
}

proc restore::interval {later earlier} {
    if {$later eq "" || $earlier eq ""} {
        return {}
    }
    return [expr {$later - $earlier}]
}

# Figures of one run from its printed values; times in s, levels in V,
# currents in A. A crossing that was not found leaves its figure empty.
proc restore::figures {values point tau} {
    variable loads
    set moments [times $tau]
    dict with moments {}
    set vdd [dict get $point vdd]
    set row [dict create point [dict get $point name] kind [dict get $point kind] \
        process [dict get $point process] vdd $vdd temp [dict get $point temp] tau_ps $tau]

    # restorer n at the main load
    set main [lindex $loads 0]
    foreach name {y_low y_high t_low t_high tb_low tb_high} {
        dict set row $name [dict get $values ${name}_main]
    }
    dict set row t_rise [interval [found $values t2r_main] $b]
    dict set row t_fall [interval [found $values t2f_main] $bf]
    dict set row tb_fall [interval [found $values tb2f_main] $b]
    dict set row tb_rise [interval [found $values tb2r_main] $bf]
    foreach name {c00 cb00 c10 cb10 c11 cb11 c01 cb01} {
        dict set row $name [dict get $values ${name}_main]
    }

    # gates at each load
    foreach load $loads {
        set role [expr {$load == $main ? "main" : "check"}]
        set tag [expr {$load == $main ? "" : "_check"}]
        set first [found $values t1r_$role]
        set second [found $values t2r_$role]
        dict set row c_rise$tag [interval [found $values cr_$role] $first]
        dict set row c_fall$tag [interval [found $values cf_$role] $second]
        dict set row cb_fall$tag [interval [found $values cbf_$role] [found $values tb1f_$role]]
        dict set row cb_rise$tag [interval [found $values cbr_$role] $second]
        set start [found $values xs_$role]
        set end [found $values xe_$role]
        dict set row latency$tag [interval $start $a]
        dict set row width$tag [interval $end $start]
        dict set row c_latency$tag [interval [found $values cr_$role] $a]
        if {$load != $main} {
            dict set row c10$tag [dict get $values c10_$role]
            dict set row cb10$tag [dict get $values cb10_$role]
        }
    }

    # supply and operating point
    foreach name {slice restore gates} {
        dict set row $name [dict get $values ${name}_main]
    }
    foreach name {static_low static_high tail_vds tail_vdsat pair_vds pair_vdsat} {
        dict set row $name [dict get $values $name]
    }
    dict set row static [expr {([dict get $values static_low] + [dict get $values static_high]) / 2}]
    dict set row tail_margin [expr {[dict get $values tail_vds] - [dict get $values tail_vdsat]}]
    dict set row pair_margin [expr {[dict get $values pair_vds] - [dict get $values pair_vdsat]}]
    dict set row split [expr {[dict get $values split_found] > 0.5 ? [dict get $values split] : ""}]
    return $row
}

# Steering margin of each input state: the side that should be high less
# the side that should be low, less the split the combiner pair needs.
proc restore::steering {row {tag {}}} {
    set split [dict get $row split]
    set margins {}
    foreach state {00 10 11 01} {
        if {$tag ne "" && $state ne "10"} {
            continue
        }
        set c [dict get $row c$state$tag]
        set cb [dict get $row cb$state$tag]
        set difference [expr {$state eq "10" ? $c - $cb : $cb - $c}]
        dict set margins $state [expr {$split eq "" ? "" : $difference - $split}]
    }
    return $margins
}

# Names of every limit a row fails. Levels are held to fractions of VDD, the
# four gate states to the combiner's split, and every crossing must be found
# inside its half period.
proc restore::flags {row} {
    variable low_limit
    variable high_limit
    variable loads
    foreach column {vdd y_low y_high t_low t_high tb_low tb_high split} {
        if {![dict exists $row $column]} {
            error "row has no column '$column'"
        }
        set value [dict get $row $column]
        if {$value ne "" && ![number $value]} {
            error "$column is not a number: '$value'"
        }
    }
    set vdd [dict get $row vdd]
    set flags {}
    foreach node {y t tb} {
        if {[dict get $row ${node}_low] > $low_limit * $vdd} {
            lappend flags ${node}_low
        }
        if {[dict get $row ${node}_high] < $high_limit * $vdd} {
            lappend flags ${node}_high
        }
    }
    if {[dict get $row split] eq ""} {
        lappend flags no_split
    } else {
        dict for {state margin} [steering $row] {
            if {$margin < 0} {
                lappend flags steer_$state
            }
        }
        dict for {state margin} [steering $row _check] {
            if {$margin < 0} {
                lappend flags steer_${state}_check
            }
        }
    }
    foreach column {t_rise t_fall tb_fall tb_rise c_rise c_fall cb_fall cb_rise} {
        if {[dict get $row $column] eq ""} {
            lappend flags no_$column
        }
    }
    foreach load $loads {
        set tag [expr {$load == [lindex $loads 0] ? "" : "_check"}]
        if {[dict get $row width$tag] eq ""} {
            lappend flags no_pulse$tag
        }
    }
    return $flags
}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

# The row with the largest (max) or smallest (min) value of a column. Rows
# where the figure is missing are passed over; ties go to the row listed
# first.
proc restore::pick {order rows column} {
    return [kit::pick $order $rows $column 1]
}

# The worst C/CB delay of a row, with its name
proc restore::edge_delay {row {tag {}}} {
    set worst {}
    foreach name {c_rise c_fall cb_fall cb_rise} {
        set value [dict get $row $name$tag]
        if {$value ne "" && ($worst eq "" || $value > [lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Point job
# ----------------------------------------------------------------------------

# Runs both widths of one point, each in its own folder, and writes the
# printed values as one table row a width.
proc restore::point_job {name scratch} {
    variable taus
    set point [dict get [points] $name]
    set folder [file normalize [file join $scratch $name]]
    set cells [file normalize [file join $scratch cells.spice]]
    if {![file isfile $cells]} {
        error "no cells netlist $cells"
    }
    file delete -force $folder
    set text [kit::ngspice [file join $folder split] [split_deck $point]]
    if {[catch {parse $text 0 [dict get $point vdd] {split split_found}} split]} {
        error "$name, combiner split: $split"
    }
    set rows {}
    foreach tau $taus {
        set text [kit::ngspice [file join $folder tau$tau] [deck $point $tau $cells]]
        if {[catch {parse $text $tau [dict get $point vdd]} values]} {
            error "$name, $tau ps: $values"
        }
        lappend rows [dict merge [dict create point $name tau_ps $tau] $values $split]
    }
    set columns [dict keys [lindex $rows 0]]
    commit [dict create [file join $folder result.tsv] \
        [write_table [header "Printed values of $name, one row a width"] $columns $rows]]
    return $rows
}

# Reads a point's values back and checks them as the run did
proc restore::read_result {path name} {
    variable taus
    set point [dict get [points] $name]
    if {[catch {read_table [read_file $path] {point tau_ps}} rows]} {
        error "bad result $path: $rows"
    }
    if {[lsort [lmap row $rows {dict get $row tau_ps}]] ne [lsort $taus]} {
        error "bad result $path: widths are not [join $taus {, }] ps"
    }
    set found {}
    foreach row $rows {
        set tau [dict get $row tau_ps]
        set text [join [lmap key [concat [names $tau [dict get $point vdd]] split split_found] {
            if {![dict exists $row $key]} {
                error "bad result $path: no column '$key'"
            }
            format "value %s = %s" $key [dict get $row $key]
        }] \n]
        if {[catch {parse $text $tau [dict get $point vdd] \
                [concat [names $tau [dict get $point vdd]] split split_found]} values]} {
            error "bad result $path: $values"
        }
        lappend found [figures $values $point $tau]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------------

namespace eval restore {
    variable tail_gm_id   10
    variable tail_vds     0.4
    variable pair_share   0.05
    variable diode_gm_id  4
    variable copy_ratio   2
    variable sink_gm_id   6
    variable drive_corner ss_low_cold
    variable drive_time   65e-12
    variable gate_time    80e-12
    variable bar_ratio    0.75
    variable sink_ratio   2
    variable fanout       {2 4.5}
    variable hold_width   1
    variable partition    0.4
}

# Gate voltage at which a device carries a current, by bisection on the table
proc restore::vgs_at {device corner w l vds current} {
    return [gmid::vgs_carrying $device $corner $w $l $vds $current]
}

proc restore::clip {device corner name value} {
    set axis [dict get [gmid::table $device $corner] $name]
    return [expr {min([lindex $axis end], max([lindex $axis 0], $value))}]
}

# Table figures of one instance at a bias, scaled to all its fingers
proc restore::figure_at {row corner vgs vds figure} {
    set device [dict get $row device]
    set point [gmid::at $device $corner [dict get $row w] [dict get $row l] \
        [clip $device $corner vgs $vgs] [clip $device $corner vds $vds]]
    return [expr {[dict get $point $figure] * [dict get $row fingers]}]
}

# Gate capacitance, the mean of on and off, and the capacitance a drain or
# pass terminal adds to its node, at half the supply
proc restore::gate_capacitance {row corner vdd} {
    return [expr {([figure_at $row $corner $vdd [expr {$vdd / 2}] cgg] \
        + [figure_at $row $corner 0 [expr {$vdd / 2}] cgg]) / 2}]
}

proc restore::drain_capacitance {row corner vdd} {
    return [expr {[figure_at $row $corner 0 [expr {$vdd / 2}] cdb] \
        + [figure_at $row $corner 0 [expr {$vdd / 2}] cgd]}]
}

# Saturation current of every finger with the gate at VDD and the drain at
# half of it
proc restore::drive {row corner vdd} {
    return [figure_at $row $corner $vdd [expr {$vdd / 2}] id]
}

# Capacitance on T: its own drains, the gates it drives and the pass
# terminals it meets, without the two pair gates behind the passes
proc restore::t_capacitance {table corner vdd} {
    set total 0.0
    foreach {cell instance} {dt_restore XINV4P dt_restore XINV4N} {
        set total [expr {$total + [drain_capacitance [size $cell $instance $table] $corner $vdd]}]
    }
    foreach {cell instance} {dt_edge XPASS dt_edge XPULL dt_edge_bar XRAISE} {
        set total [expr {$total + [gate_capacitance [size $cell $instance $table] $corner $vdd]}]
    }
    foreach {cell instance} {dt_edge XPASS dt_edge_bar XPASS} {
        set total [expr {$total + [drain_capacitance [size $cell $instance $table] $corner $vdd]}]
    }
    return $total
}

proc restore::input_capacitance {table corner vdd stage} {
    set total 0.0
    foreach side {P N} {
        set total [expr {$total + [gate_capacitance [size dt_restore XINV$stage$side $table] $corner $vdd]}]
    }
    return $total
}

# Per finger width that carries a current at a gm/ID, on the table finger
# nearest the present one
proc restore::width_at {device corner finger l vds gm_id current fingers} {
    set density [gmid::density $device $corner $finger $l $vds $gm_id]
    return [expr {$current / $fingers / $density}]
}

# Smallest finger width whose split for the share lies within the swing,
# at every locked corner
proc restore::pair_width {row current} {
    variable pair_share
    variable swing
    set need 0.0
    set worst {}
    foreach corner [kit::corner_names] {
        set widths [gmid::widths [dict get $row device] $corner]
        set bottom [lindex $widths 0]
        set top [lindex $widths end]
        if {[pair_split $row $corner $top $current] > $swing} {
            return [list inf $corner]
        }
        for {set step 0} {$step < 30} {incr step} {
            set middle [expr {($bottom + $top) / 2.0}]
            if {[pair_split $row $corner $middle $current] > $swing} {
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
    return [list $need $worst]
}

proc restore::pair_split {row corner finger current} {
    variable pair_share
    set device [dict get $row device]
    set fingers [dict get $row fingers]
    set l [dict get $row l]
    set on [vgs_at $device $corner $finger $l 0.2 [expr {(1 - $pair_share) * $current / $fingers}]]
    set off [vgs_at $device $corner $finger $l 0.55 [expr {$pair_share * $current / $fingers}]]
    return [expr {$on - $off}]
}

# Needs of every instance, each with the rule that sets it. A need is a
# smallest total width, or a fanout range for the inner inverters.
proc restore::hand {{table {}}} {
    variable unit_current
    variable tail_gm_id
    variable tail_vds
    variable diode_gm_id
    variable copy_ratio
    variable sink_gm_id
    variable drive_corner
    variable drive_time
    variable gate_time
    variable bar_ratio
    variable sink_ratio
    variable hold_width
    variable fanout
    variable loads
    set needs {}
    set current [tail_current $table]
    set load [expr {[lindex $loads 0] * 1e-15}]

    # tail and pair
    set tail [size dt_restore XTAIL $table]
    set finger [width_at nfet_01v8_lvt tt [dict get $tail w] [dict get $tail l] $tail_vds \
        $tail_gm_id $unit_current 1]
    dict set needs XTAIL [list [expr {$finger * [dict get $tail fingers]}] \
        [format "finger of %.3g um for %g uA at gm/ID %g /V, tt" $finger [expr {$unit_current * 1e6}] $tail_gm_id]]
    set pair [size dt_restore XPAIRP $table]
    lassign [pair_width $pair $current] finger corner
    foreach instance {XPAIRP XPAIRN} {
        dict set needs $instance [list [expr {$finger * [dict get $pair fingers]}] \
            [format "finger of %.3g um for %g %% off current at %g mV, %s" $finger \
                [expr {100 * $::restore::pair_share}] [expr {1e3 * $::restore::swing}] $corner]]
    }

    # mirrors
    set diode [size dt_restore XLOADP $table]
    set width [expr {[width_at pfet_01v8_lvt tt [dict get $diode w] [dict get $diode l] 0.55 \
        $diode_gm_id $current 1]}]
    foreach instance {XLOADP XLOADN} {
        dict set needs $instance [list $width [format "%.3g uA at gm/ID %g /V, tt" \
            [expr {$current * 1e6}] $diode_gm_id]]
    }
    foreach instance {XCOPYX XCOPYY} {
        dict set needs $instance [list [expr {$copy_ratio * [width dt_restore XLOADP $table]}] \
            "$copy_ratio times the diode"]
    }
    set sink [size dt_restore XSINKX $table]
    set width [width_at nfet_01v8_lvt tt [dict get $sink w] [dict get $sink l] 0.55 \
        $sink_gm_id [expr {$copy_ratio * $current}] 1]
    foreach instance {XSINKX XSINKY} {
        dict set needs $instance [list $width [format "%.3g uA at gm/ID %g /V, tt" \
            [expr {$copy_ratio * $current * 1e6}] $sink_gm_id]]
    }

    # last inverter: T and both pair gates behind the passes to VDD/2
    set vdd [dict get [kit::corner $drive_corner] vdd]
    set charge [expr {(2 * $load + [t_capacitance $table $drive_corner $vdd]) * $vdd / 2}]
    set row [size dt_restore XINV4P $table]
    set per_um [expr {[drive $row $drive_corner $vdd] / [width dt_restore XINV4P $table]}]
    set width [expr {$charge / $drive_time / $per_um}]
    dict set needs XINV4P [list $width [format "T and two %g fF gates to VDD/2 in %g ps, %s" \
        [lindex $loads 0] [expr {$drive_time * 1e12}] $drive_corner]]
    set bar [size dt_edge_bar XPASS $table]
    set row [size dt_restore XINV4N $table]
    set per_um [expr {[drive $row $drive_corner $vdd] / [width dt_restore XINV4N $table]}]
    dict set needs XINV4N [list [expr {$sink_ratio * [drive $bar $drive_corner $vdd] / $per_um}] \
        "$sink_ratio times the current of the dt_edge_bar pass, $drive_corner"]

    # gates: series path of the shared driver and the pass for C
    set driver [drive [size dt_restore XINV4P $table] $drive_corner $vdd]
    set pass [size dt_edge XPASS $table]
    set per_um [expr {[drive $pass $drive_corner $vdd] / [width dt_edge XPASS $table]}]
    set spare [expr {$gate_time / ($load * $vdd / 2) - 2.0 / $driver}]
    set width [expr {$spare > 0 ? 1.0 / $spare / $per_um : "inf"}]
    dict set needs dt_edge/XPASS [list $width [format "C to VDD/2 in %g ps through the\
        shared driver, %s" [expr {$gate_time * 1e12}] $drive_corner]]
    set pull [size dt_edge XPULL $table]
    set per_um [expr {[drive $pull $drive_corner $vdd] / [width dt_edge XPULL $table]}]
    dict set needs dt_edge/XPULL [list [expr {$load * $vdd / 2 / $gate_time / $per_um}] \
        [format "C to VDD/2 in %g ps, %s" [expr {$gate_time * 1e12}] $drive_corner]]
    dict set needs dt_edge_bar/XPASS [list [expr {$bar_ratio * [width dt_edge XPASS $table]}] \
        "$bar_ratio times the dt_edge pass, as CB rises from its degraded low"]
    dict set needs dt_edge_bar/XRAISE [list $hold_width "holds CB at VDD, switches no edge"]

    # inner inverters by fanout
    set corner tt
    set vdd [dict get [kit::corner $corner] vdd]
    set inputs {}
    foreach stage {1 2 3 4 5} {
        dict set inputs $stage [input_capacitance $table $corner $vdd $stage]
    }
    foreach {stage loaded} [list 1 [dict get $inputs 2] \
            2 [expr {[dict get $inputs 3] + [dict get $inputs 5]}] \
            3 [dict get $inputs 4] \
            5 [gate_capacitance $bar $corner $vdd]] {
        set ratio [expr {$loaded / [dict get $inputs $stage]}]
        foreach side {P N} {
            dict set needs XINV$stage$side [list fanout $ratio]
        }
    }
    return $needs
}

# Whether a total width meets its need, and the need as text. A width need
# is met within 2 %, the rounding of the table; a fanout must lie inside
# its range.
proc restore::meets {need note total} {
    variable fanout
    if {$need eq "fanout"} {
        lassign $fanout low high
        set holds [expr {$note >= $low && $note <= $high ? "yes" : "no"}]
        return [list $holds [format "fanout %.2f, kept within %g to %g" $note $low $high]]
    }
    if {$need eq "inf"} {
        return [list no "not met at any width: $note"]
    }
    set holds [expr {$total >= $need * 0.98 ? "yes" : "no"}]
    return [list $holds [format "W >= %.3g um: %s" $need $note]]
}

# The size table with each need, and whether the size meets it
proc restore::size_report {{table {}}} {
    set needs [hand $table]
    set rows {}
    foreach row [size_rows $table] {
        set cell [dict get $row cell]
        set instance [dict get $row instance]
        set key [expr {[dict exists $needs $cell/$instance] ? "$cell/$instance" : $instance}]
        if {![dict exists $needs $key]} {
            error "no hand rule for $cell $instance"
        }
        lassign [dict get $needs $key] need note
        set total [expr {[dict get $row w] * [dict get $row fingers]}]
        lassign [meets $need $note $total] holds text
        lappend rows [dict merge $row [dict create need $text holds $holds]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

# Delay of the last inverter into a load from C V / (2 I_sat). C holds the
# load, the inverter's own drains, and the channel charge its drains supply
# as the devices turn: the kit's partition (xpart 0) sends 40 % of it through
# the drain, which at half the swing counts as 0.8 times the change of gate
# capacitance. Returns rise and fall in s.
proc restore::inverter_hand {corner load {table {}}} {
    variable partition
    set vdd [dict get [kit::corner $corner] vdd]
    set half [expr {$vdd / 2}]
    set capacitance $load
    foreach instance {XINV4P XINV4N} {
        set row [size dt_restore $instance $table]
        set channel [expr {[figure_at $row $corner $vdd $half cgg] - [figure_at $row $corner 0 $half cgg]}]
        set capacitance [expr {$capacitance + [drain_capacitance $row $corner $vdd] \
            + 2 * $partition * $channel}]
    }
    set rise [figure_at [size dt_restore XINV4P $table] $corner $vdd $vdd id]
    set fall [figure_at [size dt_restore XINV4N $table] $corner $vdd $vdd id]
    return [dict create rise [expr {$capacitance * $vdd / (2 * $rise)}] \
        fall [expr {$capacitance * $vdd / (2 * $fall)}] capacitance $capacitance]
}

# The last inverter alone, driven by a sharp edge, into a load
proc restore::inverter_deck {corner load {table {}}} {
    set vdd [dict get [kit::corner $corner] vdd]
    set mid [format %g [expr {$vdd / 2}]]
    set lines [list "* Last restorer inverter into [format %g [expr {$load * 1e15}]] fF at $corner" \
        [kit::header $corner] "" "vsup vdd 0 {vdd}" \
        "vin in 0 pulse(0 {vdd} 100p 5p 5p 1n 2n)"]
    foreach {instance pins} {XINV4P {out in vdd vdd} XINV4N {out in 0 0}} {
        set row [size dt_restore $instance $table]
        for {set finger 1} {$finger <= [dict get $row fingers]} {incr finger} {
            lappend lines [device_line x[string tolower $instance]$finger $pins \
                [dict get $row device] [dict get $row w] [dict get $row l]]
        }
    }
    lappend lines "cload out 0 [format %g $load]" "" .control "tran 1p 2.2n" \
        "meas tran fall when v(out)=$mid fall=1" "meas tran rise when v(out)=$mid rise=1" \
        "let fall = fall - 102.5e-12" "let rise = rise - 1107.5e-12" \
        {*}[echo {rise fall}] .endc .end
    return [join $lines \n]
}

# Steering split of the combiner pair from the tables, both drains 0.5 V
# above the common source and the body effect left out
proc restore::split_hand {corner} {
    variable combiner
    set share [dict get $combiner share]
    set current [expr {[dict get $combiner current] / [dict get $combiner fingers]}]
    set w [dict get $combiner w]
    set l [dict get $combiner l]
    set on [vgs_at nfet_01v8_lvt $corner $w $l 0.5 [expr {(1 - $share) * $current}]]
    set off [vgs_at nfet_01v8_lvt $corner $w $l 0.5 [expr {$share * $current}]]
    return [expr {$on - $off}]
}

# Static current of the restorer in each state from its design current: the
# tap-high state draws the tail alone, the tap-low state adds the copy into
# X and the sink that it mirrors.
proc restore::static_hand {{table {}}} {
    set current [tail_current $table]
    set ratio [mirror_ratio $table]
    return [dict create high $current low [expr {$current * (1 + $ratio)}] \
        mean [expr {$current * (1 + $ratio / 2.0)}]]
}

# Capacitance switched once a period by one tap slice: the two pair gates,
# the chain nodes and T and TB with everything they meet. The OTA's own
# nodes swing a few hundred mV and are left out.
proc restore::switched_capacitance {corner {table {}}} {
    variable loads
    set vdd [dict get [kit::corner $corner] vdd]
    set load [expr {[lindex $loads 0] * 1e-15}]
    set nodes {}
    set inputs {}
    foreach stage {1 2 3 4 5} {
        dict set inputs $stage [input_capacitance $table $corner $vdd $stage]
    }
    proc drains {table corner vdd stage} {
        set total 0.0
        foreach side {P N} {
            set total [expr {$total + [restore::drain_capacitance \
                [restore::size dt_restore XINV$stage$side $table] $corner $vdd]}]
        }
        return $total
    }
    dict set nodes y [expr {[dict get $inputs 1] \
        + [drain_capacitance [size dt_restore XCOPYY $table] $corner $vdd] \
        + [drain_capacitance [size dt_restore XSINKY $table] $corner $vdd]}]
    dict set nodes n1 [expr {[dict get $inputs 2] + [drains $table $corner $vdd 1]}]
    dict set nodes n2 [expr {[dict get $inputs 3] + [dict get $inputs 5] + [drains $table $corner $vdd 2]}]
    dict set nodes n3 [expr {[dict get $inputs 4] + [drains $table $corner $vdd 3]}]
    dict set nodes t [t_capacitance $table $corner $vdd]
    dict set nodes tb [expr {[drains $table $corner $vdd 5] \
        + [gate_capacitance [size dt_edge_bar XPASS $table] $corner $vdd]}]
    dict set nodes c [expr {$load + [drain_capacitance [size dt_edge XPASS $table] $corner $vdd] \
        + [drain_capacitance [size dt_edge XPULL $table] $corner $vdd]}]
    dict set nodes cb [expr {$load + [drain_capacitance [size dt_edge_bar XPASS $table] $corner $vdd] \
        + [drain_capacitance [size dt_edge_bar XRAISE $table] $corner $vdd]}]
    return $nodes
}

proc restore::dynamic_hand {corner vdd frequency {table {}}} {
    set total 0.0
    dict for {node capacitance} [switched_capacitance $corner $table] {
        set total [expr {$total + $capacitance}]
    }
    return [expr {$total * $vdd * $frequency}]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

namespace eval restore {
    # column  figure  scale  format
    variable report_columns {
        point           point        {}    %s
        kind            kind         {}    %s
        process         process      {}    %s
        vdd             vdd          {}    %s
        temp            temp         {}    %s
        tau_ps          tau_ps       {}    %s
        y_low_v         y_low        1     %.3f
        y_high_v        y_high       1     %.3f
        t_low_v         t_low        1     %.3f
        t_high_v        t_high       1     %.3f
        tb_low_v        tb_low       1     %.3f
        tb_high_v       tb_high      1     %.3f
        t_rise_ps       t_rise       1e12  %.1f
        t_fall_ps       t_fall       1e12  %.1f
        tb_fall_ps      tb_fall      1e12  %.1f
        tb_rise_ps      tb_rise      1e12  %.1f
        c00_v           c00          1     %.3f
        cb00_v          cb00         1     %.3f
        c10_v           c10          1     %.3f
        cb10_v          cb10         1     %.3f
        c11_v           c11          1     %.3f
        cb11_v          cb11         1     %.3f
        c01_v           c01          1     %.3f
        cb01_v          cb01         1     %.3f
        split_v         split        1     %.3f
        steer_v         steer        1     %.3f
        c_rise_ps       c_rise       1e12  %.1f
        c_fall_ps       c_fall       1e12  %.1f
        cb_fall_ps      cb_fall      1e12  %.1f
        cb_rise_ps      cb_rise      1e12  %.1f
        edge_ps         edge         1e12  %.1f
        latency_ps      latency      1e12  %.1f
        c_latency_ps    c_latency    1e12  %.1f
        width_ps        width        1e12  %.1f
        width_error_ps  width_error  1e12  %.1f
        c10_check_v     c10_check      1     %.3f
        cb10_check_v    cb10_check     1     %.3f
        c_rise_check_ps c_rise_check   1e12  %.1f
        c_fall_check_ps c_fall_check   1e12  %.1f
        cb_fall_check_ps cb_fall_check  1e12  %.1f
        cb_rise_check_ps cb_rise_check  1e12  %.1f
        edge_check_ps   edge_check     1e12  %.1f
        latency_check_ps latency_check  1e12  %.1f
        width_check_ps  width_check    1e12  %.1f
        slice_ma        slice        1e3   %.4f
        static_ma       static       1e3   %.4f
        static_low_ua   static_low   1e6   %.1f
        static_high_ua  static_high  1e6   %.1f
        tail_margin_v   tail_margin  1     %.3f
        pair_margin_v   pair_margin  1     %.3f
        flags           flags        {}    %s
    }
}

# Adds the figures drawn from others: worst edge, width error, least
# steering margin and the flags
proc restore::complete {row} {
    foreach tag {{} _check} {
        set worst [edge_delay $row $tag]
        dict set row edge$tag [expr {$worst eq "" ? "" : [lindex $worst 1]}]
    }
    set width [dict get $row width]
    dict set row width_error [expr {$width eq "" ? "" : $width - [dict get $row tau_ps] * 1e-12}]
    set margins [lsearch -all -inline -not -exact [dict values [steering $row]] {}]
    dict set row steer [expr {[llength $margins] ? [tcl::mathfunc::min {*}$margins] : ""}]
    set flags [flags $row]
    dict set row flags [expr {[llength $flags] ? [join $flags ,] : "ok"}]
    return $row
}

proc restore::formatted {row} {
    variable report_columns
    set out {}
    foreach {column figure scale form} $report_columns {
        set value [dict get $row $figure]
        if {$value eq ""} {
            dict set out $column -
        } elseif {$scale eq ""} {
            dict set out $column $value
        } else {
            dict set out $column [format $form [expr {$value * $scale}]]
        }
    }
    return $out
}

proc restore::report_text {rows} {
    variable report_columns
    variable low_limit
    variable high_limit
    variable combiner
    set lines [header "Restorer and edge-gate runs, one row a point and width"]
    lappend lines \
        "# train      400 MHz, 50 % duty, taps swing 0.3 V below VDD with 60 ps edges,\
            measured in the third period" \
        "# bench      restorers on taps n-2 to n+1 and gates n-1 to n+1, so that slice n\
            carries every load it has in the synthesizer" \
        "# levels     at the end of each state; c10 and cb10 are the pulse's peak and dip" \
        "# delays     T and TB from the tap crossing to VDD/2; C from T(n-1) (rise) or T(n)\
            (fall), CB from TB(n-1) (fall) or T(n) (rise), each to the middle of its own swing" \
        "# pulse      latency from the tap n-1 crossing to the C/CB crossing that starts\
            the pulse, c_latency to C's own rising crossing; width between the two C/CB crossings" \
        "# split      differential that leaves [expr {100 * [dict get $combiner share]}] % of\
            [format %g [expr {1e3 * [dict get $combiner current]}]] mA in the low side of a\
            [dict get $combiner fingers] x [dict get $combiner w]/[dict get $combiner l]\
            combiner pair; steer is the least state difference less the split" \
        "# supply     slice: restorer n and gates n over one period; static: mean of the\
            restorer held in each state" \
        "# flags      levels past $low_limit or $high_limit VDD, a state under the split,\
            or a crossing not found inside its half period"
    set columns [lmap {column figure scale form} $report_columns {set column}]
    return [write_table $lines $columns [lmap row $rows {formatted $row}]]
}

# ----------------------------------------------------------------------------
# Sizes and budget
# ----------------------------------------------------------------------------

proc restore::sizes_text {rows} {
    variable unit_current
    set lines [header "Hand-sized restorer and edge-gate devices, one row an instance"]
    lappend lines "# bias       VBN from [format %g [expr {$unit_current * 1e6}]] uA into one\
            tail finger; tail design current [format %g [expr {[tail_current] * 1e6}]] uA,\
            mirror ratio [format %g [mirror_ratio]]" \
        "# w          width of one finger in um; every finger is its own instance"
    return [write_table $lines {cell instance device w l fingers holds need} \
        [lmap row $rows {dict merge $row [dict create device sky130_fd_pr__[dict get $row device]]}]]
}

proc restore::row_at {rows point tau} {
    foreach row $rows {
        if {[dict get $row point] eq $point && [dict get $row tau_ps] == $tau} {
            return $row
        }
    }
    return {}
}

# Budget rows of every locked corner whose runs are at hand
proc restore::budget_rows {rows} {
    variable taus
    variable unit_current
    variable loads
    set budget {}
    lappend budget [list all bias_unit [format %.4f [expr {$unit_current * 1e3}]] mA \
        "ideal reference into one tail finger, shared by every restorer"]
    lappend budget [list all gate_load_ff [lindex $loads 0] fF \
        "pair gate load on C and on CB in the slice runs"]
    foreach corner [kit::corner_names] {
        set supply [supply_point $corner]
        set at_supply [lmap tau $taus {row_at $rows $supply $tau}]
        set at_corner [lmap tau $taus {row_at $rows $corner $tau}]
        if {"" in $at_supply || "" in $at_corner} {
            continue
        }
        set source [expr {$supply eq $corner ? "corner run" : "run $supply"}]
        foreach tau $taus row $at_supply {
            lappend budget [list $corner slice_idd_$tau [number_text [dict get $row slice] 1e3 %.4f] mA \
                "one tap slice at 1.5 V, 400 MHz, $tau ps, $source"]
        }
        set row [lindex $at_supply 0]
        lappend budget [list $corner restore_static [number_text [dict get $row static] 1e3 %.4f] mA \
            "restorer held in each state, mean, 1.5 V"]
        foreach tau $taus row $at_supply {
            lappend budget [list $corner slice_dynamic_$tau \
                [number_text [expr {[dict get $row slice] - [dict get $row static]}] 1e3 %.4f] mA \
                "slice less the restorer's static share, $tau ps"]
        }
        foreach tau $taus row $at_corner {
            lappend budget [list $corner latency_$tau [number_text [dict get $row latency] 1e12 %.1f] ps \
                "tap crossing to the C/CB crossing that starts the pulse; TRIG to pulse 1 adds stage 0"]
        }
        foreach tag {{} _check} {
            set worst {}
            foreach row $at_corner {
                set edge [edge_delay $row $tag]
                if {$edge ne "" && ($worst eq "" || [lindex $edge 1] > [lindex $worst 1])} {
                    set worst [concat $edge [dict get $row tau_ps]]
                }
            }
            set load [expr {$tag eq "" ? [lindex $loads 0] : [lindex $loads end]}]
            if {$worst eq ""} {
                lappend budget [list $corner edge_delay$tag - ps "no C/CB edge found at $load fF"]
            } else {
                lassign $worst name value tau
                lappend budget [list $corner edge_delay$tag [format %.1f [expr {$value * 1e12}]] ps \
                    "worst C/CB delay at $load fF: [string map {_ { }} $name], $tau ps"]
            }
        }
        foreach tau $taus row $at_corner {
            lappend budget [list $corner width_error_$tau [number_text [dict get $row width_error] 1e12 %.1f] ps \
                "C/CB crossing width less tau"]
        }
        if {[dict get [kit::corner $corner] vdd] == 1.3} {
            set row [lindex $at_corner 0]
            lappend budget [list $corner headroom_restore_tail [format %.3f [dict get $row tail_margin]] V \
                "tail Vds less Vdsat, inputs at VDD - 0.15 V"] \
                [list $corner headroom_restore_pair [format %.3f [dict get $row pair_margin]] V \
                "pair Vds less Vdsat, inputs at VDD - 0.15 V"]
        }
    }
    return $budget
}

proc restore::number_text {value scale form} {
    if {$value eq ""} {
        return -
    }
    return [format $form [expr {$value * $scale}]]
}

proc restore::budget_text {budget} {
    set lines [header "Restorer and edge-gate budget figures, one row a corner and item"]
    return [write_table $lines {corner item value unit note} \
        [lmap entry $budget {lassign $entry corner item value unit note
            dict create corner $corner item $item value $value unit $unit note $note}]]
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

proc restore::plural {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

proc restore::where {row} {
    return "[dict get $row point], [dict get $row tau_ps] ps"
}

# Worst figures over a set of rows, each as label, value text and row
proc restore::extremes {rows} {
    set found {}
    foreach {label order column scale unit} {
        "highest Y low"          max y_low       1    V
        "lowest Y high"          min y_high      1    V
        "highest T low"          max t_low       1    V
        "lowest T high"          min t_high      1    V
        "highest TB low"         max tb_low      1    V
        "lowest TB high"         min tb_high     1    V
        "least steering margin"  min steer       1    V
        "longest T rise"         max t_rise      1e12 ps
        "shortest T rise"        min t_rise      1e12 ps
        "longest T fall"         max t_fall      1e12 ps
        "longest C/CB edge"      max edge        1e12 ps
        "longest edge at the check load" max edge_check 1e12 ps
        "longest latency"        max latency     1e12 ps
        "shortest latency"       min latency     1e12 ps
        "widest pulse error"     max width_error 1e12 ps
        "narrowest pulse error"  min width_error 1e12 ps
    } {
        if {[catch {pick $order $rows $column} row]} {
            lappend found [list $label "none found" {}]
            continue
        }
        set form [expr {$unit eq "V" ? "%.3f" : "%.1f"}]
        lappend found [list $label "[format $form [expr {[dict get $row $column] * $scale}]] $unit" $row]
    }
    return $found
}

proc restore::summary_text {rows sizes budget options elapsed runs} {
    variable unit_current
    variable static_budget
    variable loads
    set lines [list "Restorer and edge-gate sizing summary" "Generator: sizing/restore.tcl" ""]
    set ratio [mirror_ratio]
    set static [static_hand]

    lappend lines "1. Design" ""
    lappend lines "The restorer is a symmetrical OTA with an NMOS pair on the two outputs of its tap,\
        PMOS diode loads copied [format %g $ratio] to 1 to the output Y, and an NMOS mirror\
        that sinks Y for the INN side. Its tail is [dict get [size dt_restore XTAIL] fingers]\
        fingers, biased on VBN from [format %g [expr {$unit_current * 1e6}]] uA into one\
        finger, so the tail design current is [format %g [expr {[tail_current] * 1e6}]] uA\
        and the static current by hand is [format %g [expr {[dict get $static high] * 1e6}]] uA\
        with the tap high, [format %g [expr {[dict get $static low] * 1e6}]] uA with it low,\
        [format %g [expr {[dict get $static mean] * 1e6}]] uA on average."
    lappend lines "Y drives four inverters to T. Each one is strong on the side that makes T\
        rise, because that edge starts pulse n+1 and ends pulse n, and the last one drives\
        both pair gates through the pass devices. TB is taken from the second inverter, so\
        it falls a stage ahead of T rising. The pass device of dt_edge has its body on A,\
        so C rises without body effect; the pass device of dt_edge_bar keeps its body at\
        VDD, because its T(n) side would forward-bias a well tied to CB."
    lappend lines ""

    lappend lines "2. Sizes" ""
    lappend lines "The devices are given in the following table as fingers times finger width over\
        length, in um, with the hand rule that each one meets."
    lappend lines "" [format "  %-12s %-8s %-15s %-14s %-5s %s" cell instance device size meets rule]
    foreach row $sizes {
        lappend lines [format "  %-12s %-8s %-15s %-14s %-5s %s" [dict get $row cell] \
            [dict get $row instance] [dict get $row device] \
            "[dict get $row fingers] x [dict get $row w]/[dict get $row l]" [dict get $row holds] \
            [dict get $row need]]
    }
    lappend lines ""

    lappend lines "3. Levels and delays" ""
    set matrix [lmap row $rows {expr {[dict get $row kind] eq "matrix" ? $row : [continue]}}]
    set points [lsort -unique [lmap row $rows {dict get $row point}]]
    lappend lines "Schematic runs were made at [plural [llength $points] point]\
        ([join [dict get $options only_list] {, }]), each at tau of 200 and 300 ps with\
        [lindex $loads 0] fF pair gates and again with [lindex $loads end] fF."
    if {[llength $matrix]} {
        lappend lines "The worst figures over the [llength [lsort -unique \
            [lmap row $matrix {dict get $row point}]]] matrix points are given in the\
            following table."
        lappend lines ""
        foreach entry [extremes $matrix] {
            lassign $entry label text row
            lappend lines [format "  %-24s %-12s %s" $label $text \
                [expr {$row eq "" ? "" : [where $row]}]]
        }
    } else {
        lappend lines "No matrix point was run."
    }
    set failed [lmap row $rows {expr {[dict get $row flags] eq "ok" ? [continue] : $row}}]
    lappend lines ""
    if {[llength $failed]} {
        lappend lines "The following runs fail a limit. Names ending in _low or _high are\
            levels past 0.1 or 0.9 VDD, steer_ names are input states whose C/CB\
            difference is under the combiner's split, and no_ names are crossings not found\
            inside their half period."
        lappend lines ""
        foreach row $failed {
            lappend lines [format "  %-22s %-7s %s" [dict get $row point] "[dict get $row tau_ps] ps" \
                [string map {, {, }} [dict get $row flags]]]
        }
    } else {
        lappend lines "Every run meets its level, steering and crossing limits."
    }
    lappend lines ""

    lappend lines "4. Supply current" ""
    set table {}
    foreach entry $budget {
        lassign $entry corner item value
        dict set table $corner $item $value
    }
    set corners [lmap corner [kit::corner_names] {expr {[dict exists $table $corner] ? $corner : [continue]}}]
    if {[llength $corners]} {
        lappend lines "The current of one tap slice (restorer n, dt_edge n and dt_edge_bar n with\
            [lindex $loads 0] fF gates) at 1.5 V and 400 MHz is given in the following table in mA, with the\
            restorer's static share and the rest, at each locked corner's process and\
            temperature. The plan's figure is about [format %g [expr {$static_budget * 1e6}]] uA\
            static a restorer, with 1.0 mA of dynamic current for all gates and chains."
        lappend lines "" [format "  %-14s %-10s %-10s %-10s %-11s %s" corner "200 ps" "300 ps" static \
            "dynamic 200" "dynamic 300"]
        foreach corner $corners {
            set entry [dict get $table $corner]
            lappend lines [format "  %-14s %-10s %-10s %-10s %-11s %s" $corner \
                [dict get $entry slice_idd_200] [dict get $entry slice_idd_300] \
                [dict get $entry restore_static] [dict get $entry slice_dynamic_200] \
                [dict get $entry slice_dynamic_300]]
        }
        if {[dict exists $table tt]} {
            set entry [dict get $table tt]
            set total [expr {7 * [dict get $entry slice_idd_200] + [dict get $entry restore_static]}]
            lappend lines "" "Seven slices and the eighth restorer come to [format %.2f $total] mA at\
                tt and 200 ps, against 2.1 mA in the plan's supply table (1.1 mA of restorers and\
                1.0 mA of gates and chains)."
        }
        lappend lines ""
        lappend lines "The latency and the worst C/CB delay at each locked corner's own supply are\
            given in the following table in ps, with the C/CB crossing width less tau."
        lappend lines "" [format "  %-14s %-9s %-9s %-9s %-11s %-10s %s" corner "lat 200" "lat 300" \
            edge "edge check" "width 200" "width 300"]
        foreach corner $corners {
            set entry [dict get $table $corner]
            lappend lines [format "  %-14s %-9s %-9s %-9s %-11s %-10s %s" $corner \
                [dict get $entry latency_200] [dict get $entry latency_300] \
                [dict get $entry edge_delay] [dict get $entry edge_delay_check] \
                [dict get $entry width_error_200] [dict get $entry width_error_300]]
        }
        set low [lmap corner $corners {expr {[dict exists $table $corner headroom_restore_tail] ? $corner : [continue]}}]
        if {[llength $low]} {
            lappend lines "" "The restorer's headroom at the 1.3 V corners, with both inputs at VDD - 0.15 V,\
                is given in the following table as Vds less Vdsat in V. A negative figure puts the\
                device in triode at the balance point."
            lappend lines "" [format "  %-14s %-8s %s" corner tail pair]
            foreach corner $low {
                set entry [dict get $table $corner]
                lappend lines [format "  %-14s %-8s %s" $corner [dict get $entry headroom_restore_tail] \
                    [dict get $entry headroom_restore_pair]]
            }
        }
    } else {
        lappend lines "No locked corner was run with its supply point, so there is no supply table."
    }
    lappend lines ""

    lappend lines "5. Run" ""
    lappend lines "The runs took [format %.1f $elapsed] s of wall time for [plural [llength $points] point]\
        and [plural $runs "ngspice run"], [dict get $options jobs] at a time."
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------

proc restore::finish {options rows elapsed runs} {
    set rows [lmap row $rows {complete $row}]
    set sizes [size_report]
    set budget [budget_rows $rows]
    set out [dict get $options out]
    set files [dict create \
        [file join $out report.tsv]  [report_text $rows] \
        [file join $out sizes.tsv]   [sizes_text $sizes] \
        [file join $out cells.spice] [cells_text] \
        [file join $out budget.tsv]  [budget_text $budget] \
        [file join $out summary.txt] [summary_text $rows $sizes $budget $options $elapsed $runs]]
    commit $files
    return "restore: wrote [join [lmap path [dict keys $files] {file tail $path}] {, }] in $out"
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc restore::usage {} {
    return "usage: tclsh sizing/restore.tcl ?--jobs n? ?--out folder? ?--scratch folder? ?--only point?"
}

proc restore::options {arguments} {
    variable root
    variable jobs_limit
    set options [dict create jobs $jobs_limit out [file join $root sizing restore] \
        scratch [file join $root build sizing restore] only {} job {}]
    foreach {option value} [kit::option_pairs $arguments {--jobs --out --scratch --only --job} [usage]] {
        if {$option eq "--jobs"} {
            kit::jobs $value $jobs_limit
        }
        dict set options [string range $option 2 end] $value
    }
    set known [points]
    foreach key {only job} {
        set name [dict get $options $key]
        if {$name ne "" && ![dict exists $known $name]} {
            error "unknown point '$name' (known: the matrix points such as tt_1v3_m40,\
                the locked corners [join [kit::corner_names] {, }], and their _supply runs)"
        }
    }
    set only [dict get $options only]
    if {$only eq ""} {
        dict set options only_list [dict keys $known]
    } elseif {[dict get $known $only kind] eq "corner" && [supply_point $only] ne $only} {
        dict set options only_list [list $only [supply_point $only]]
    } else {
        dict set options only_list [list $only]
    }
    foreach key {out scratch} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc restore::run_points {options} {
    variable script
    set scratch [dict get $options scratch]
    commit [dict create [file join $scratch cells.spice] [cells_text]]
    set jobs {}
    foreach name [dict get $options only_list] {
        lappend jobs [list $name [list [info nameofexecutable] $script --job $name --scratch $scratch]]
    }
    lassign [kit::pool restore [dict get $options jobs] $jobs] failed waiting
    if {[llength $failed]} {
        error "[llength $failed] point runs failed ([join $failed {, }]), $waiting not started"
    }
    set rows {}
    foreach name [dict get $options only_list] {
        lappend rows {*}[read_result [file join $scratch $name result.tsv] $name]
    }
    return $rows
}

proc restore::main {arguments} {
    variable taus
    set options [kit::start restore restore::options restore::point_job $arguments]

    # Tables and hand sizing first, so that a missing table stops the
    # program before the runs
    if {[catch {gmid::require} message]} {
        puts stderr "restore: $message"
        exit 2
    }
    if {[catch {size_report} message]} {
        puts stderr "restore: hand sizing failed: $message"
        exit 1
    }

    set begin [clock milliseconds]
    if {[catch {run_points $options} rows]} {
        puts stderr "restore: $rows"
        exit 1
    }
    set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]
    set runs [expr {[llength [dict get $options only_list]] * ([llength $taus] + 1)}]
    if {[catch {finish $options $rows $elapsed $runs} message]} {
        puts stderr "restore: $message"
        exit 1
    }
    puts $message
    puts [format "restore: runs took %.1f s" $elapsed]
    exit 0
}

package provide dubtile::restore 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq $::restore::script} {
    restore::main $::argv
}
