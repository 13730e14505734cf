# ============================================================================
# reference.tcl    swing reference sizing and schematic runs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval reference {
    namespace import ::kit::number ::kit::read_file ::kit::read_table ::kit::write_table ::kit::commit
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    # Target drop and its row
    variable swing      0.3
    variable band       0.15
    variable loop_error 0.02
    variable sigmas     3

    # Core design point at tt, 1.5 V and 27 C
    variable current    4e-6
    variable supply     1.5
    variable design     {process tt vdd 1.5 temp 27 res nom cap nom}
    variable finger     {w 5 l 0.9}
    variable poly       {device res_xhigh_po w 2.85 units 4}
    variable trial      {20 40}

    # Candidate B sink fingers and PMOS diode geometry
    variable sink_fingers 4
    variable diode        {w 5 l 1}

    # Start-up runs: slow ramp from 0 V, then a settled stretch. The start-up
    # device may carry at most 1 % of the core current once the core runs,
    # and a core below half its operating-point current has not started.
    variable ramp          10e-6
    variable settle        10e-6
    variable ramp_step     20e-9
    variable start_limit   0.01
    variable started_ratio 0.5

    # Mismatch run: copies of the cell in one deck, each with its own draw
    variable copies 40
    variable seed   7

    variable jobs_limit 3
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

namespace eval reference {
    # Pins of each instance in order (drain gate source body for MOS, both
    # ends and body for poly). A count of more than one repeats the device,
    # in parallel for fingers and in series for poly units and the pull-up.
    variable cells {
        dt_reference {
            ports  {VDD VREF IBIAS VSS}
            XP1    {G1 PG VDD VDD}
            XP2    {PG PG VDD VDD}
            XP3    {IBIAS PG VDD VDD}
            XM1    {G1 G1 VSS VSS}
            XM2    {PG G1 S2 VSS}
            XR1    {S2 VSS VSS}
            XM3    {VREF G1 S3 VSS}
            XR3    {S3 VSS VSS}
            XR2    {VDD VREF VSS}
            XPU    {X VSS VDD VDD}
            XMN    {X G1 VSS VSS}
            XMS    {PG X VSS VSS}
        }
        dt_reference_mos {
            ports  {VDD VREF IBIAS VSS}
            XP1    {G1 PG VDD VDD}
            XP2    {PG PG VDD VDD}
            XP3    {IBIAS PG VDD VDD}
            XM1    {G1 G1 VSS VSS}
            XM2    {PG G1 S2 VSS}
            XR1    {S2 VSS VSS}
            XMB    {VREF G1 VSS VSS}
            XPD    {VREF VREF VDD VDD}
            XPU    {X VSS VDD VDD}
            XMN    {X G1 VSS VSS}
            XMS    {PG X VSS VSS}
        }
    }

    variable comments {
        XP1 "PMOS mirror" XM1 "lvt diode at low density" XM2 "native follower and V-to-I poly"
        XM3 "output native follower" XR2 "I-to-drop poly" XMB "sink for the PMOS diode"
        XPD "PMOS diode drop" XPU "start-up inverter" XMS "start-up device"
    }

    variable titles {
        dt_reference     "threshold-difference swing reference"
        dt_reference_mos "swing reference with a PMOS diode drop"
    }
}

proc reference::header {title} {
    variable script
    return [kit::heading $title $script]
}

proc reference::kind {device} {
    if {[string match res_* $device]} {
        return poly
    }
    if {$device ni {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}} {
        error "unknown device '$device'"
    }
    return mos
}

proc reference::size_rows {table} {
    if {[llength $table] % 7} {
        error "size table has [llength $table] fields, not rows of seven"
    }
    set rows {}
    foreach {cell instance device w l count join} $table {
        kind $device
        foreach {name value} [list w $w l $l] {
            if {![number $value] || $value <= 0} {
                error "$cell $instance: $name is not a positive number: '$value'"
            }
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "$cell $instance: count is not a positive whole number: '$count'"
        }
        if {$join ni {parallel series}} {
            error "$cell $instance: join must be parallel or series, got '$join'"
        }
        if {$device eq "pfet_01v8_lvt" && $l < 0.35} {
            error "$cell $instance: PMOS length $l um is under 0.35 um"
        }
        if {$device eq "nfet_03v3_nvt" && ($l < 0.5 || $l > 0.9)} {
            error "$cell $instance: native length $l um is outside the kit's 0.5 to 0.9 um bins"
        }
        lappend rows [dict create cell $cell instance $instance device $device w $w l $l \
            count $count join $join]
    }
    return $rows
}

proc reference::size {cell instance table} {
    foreach row [size_rows $table] {
        if {[dict get $row cell] eq $cell && [dict get $row instance] eq $instance} {
            return $row
        }
    }
    error "no size for $cell $instance"
}

proc reference::geometry {w} {
    set area [format %.4g [expr {0.29 * $w}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Device lines of one instance. Series units run from the first pin to the
# second through nodes named after the instance.
proc reference::instance_lines {instance pins row} {
    set device [dict get $row device]
    set w [dict get $row w]
    set l [dict get $row l]
    set count [dict get $row count]
    set lines {}
    if {[dict get $row join] eq "parallel"} {
        for {set index 1} {$index <= $count} {incr index} {
            set line "$instance$index [join $pins] sky130_fd_pr__$device w=$w l=$l"
            if {[kind $device] eq "mos"} {
                append line " [geometry $w]"
            }
            lappend lines $line
        }
        return $lines
    }
    set first [lindex $pins 0]
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? $first : "${instance}_[expr {$index - 1}]"}]
        set to [expr {$index == $count ? ([kind $device] eq "poly" ? [lindex $pins 1] : [lindex $pins 2]) \
            : "${instance}_$index"}]
        if {[kind $device] eq "poly"} {
            lappend lines "$instance$index $from $to [lindex $pins 2] sky130_fd_pr__$device w=$w l=$l"
        } else {
            lappend lines "$instance$index $from [lindex $pins 1] $to [lindex $pins 3]\
                sky130_fd_pr__$device w=$w l=$l [geometry $w]"
        }
    }
    return $lines
}

# Cells text. The variant nostart leaves the start-up device out and adds
# the suffix _nostart to every cell name, for the zero-current runs.
proc reference::cells_text {table {variant {}}} {
    variable cells
    variable comments
    variable titles
    variable script
    set suffix [expr {$variant eq "nostart" ? "_nostart" : ""}]
    set lines [list "* [string repeat = 76]" "* cells.spice    swing reference candidates" \
        "* [string repeat = 76]" "* generator  sizing/[file tail $script]" ""]
    dict for {cell pins} $cells {
        lappend lines "* [dict get $titles $cell]" ".subckt $cell$suffix [dict get $pins ports]"
        dict for {instance nodes} $pins {
            if {$instance eq "ports" || ($variant eq "nostart" && $instance eq "XMS")} {
                continue
            }
            if {[dict exists $comments $instance]} {
                lappend lines "" "* [dict get $comments $instance]"
            }
            lappend lines {*}[instance_lines $instance $nodes [size $cell $instance $table]]
        }
        lappend lines "" ".ends $cell$suffix" ""
    }
    return [join $lines \n]
}

# Every node of a cell, ports and internal, as an instance of it sees them
proc reference::nodes {cell table} {
    variable cells
    set found {}
    dict for {instance pins} [dict get $cells $cell] {
        if {$instance eq "ports"} {
            continue
        }
        set row [size $cell $instance $table]
        foreach line [instance_lines $instance $pins $row] {
            set fields [lrange $line 1 end]
            foreach node [lrange $fields 0 [expr {[kind [dict get $row device]] eq "poly" ? 2 : 3}]] {
                if {$node ni $found} {
                    lappend found $node
                }
            }
        }
    }
    return $found
}

proc reference::units {cell instance table} {
    return [dict get [size $cell $instance $table] count]
}

# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

# Matrix points, each process at 1.5 V and 27 C, the locked corners, and
# the crossings of passives against transistors
proc reference::points {} {
    set points {}
    dict for {name point} [kit::matrix] {
        dict set points $name [dict merge $point [dict create kind matrix]]
    }
    foreach process {tt ss ff sf fs} {
        dict set points ${process}_1v5_27 [dict create process $process vdd 1.5 temp 27 \
            res nom cap nom kind mid]
    }
    foreach name [kit::corner_names] {
        dict set points $name [dict merge [kit::corner $name] [dict create kind corner]]
    }
    foreach {name process vdd temp res cap} {
        x_ss_1v3_m40_reslow   ss 1.3 -40 low  low
        x_ss_1v3_125_reslow   ss 1.3 125 low  low
        x_ff_1v3_125_reslow   ff 1.3 125 low  low
        x_ff_1v3_125_reshigh  ff 1.3 125 high high
        x_ff_1v8_m40_reshigh  ff 1.8 -40 high high
        x_ff_1v8_125_reshigh  ff 1.8 125 high high
    } {
        dict set points $name [dict create process $process vdd $vdd temp $temp res $res cap $cap \
            kind cross]
    }
    return $points
}

proc reference::point_text {point} {
    return "[dict get $point process] [dict get $point vdd] V [dict get $point temp] C,\
        res [dict get $point res], cap [dict get $point cap]"
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc reference::echo {names} {
    return [lmap name $names {format {echo "value %s = $&%s"} $name $name}]
}

proc reference::device {instance device} {
    return "@m.$instance.msky130_fd_pr__$device"
}

# Figures read from each candidate; s3 only where the cell has it
proc reference::figure_names {candidate} {
    set names {}
    foreach figure {vsw idd core g1 s2 x start bias} {
        lappend names ${figure}_$candidate
    }
    if {$candidate eq "a"} {
        lappend names s3_a
    }
    return $names
}

# The start-up device's current reads as 0 in a cell without one
proc reference::figure_lines {candidate {variant start}} {
    set cell x$candidate
    set lines [list \
        "let vsw_$candidate = v(vdd$candidate) - v(vref$candidate)" \
        "let idd_$candidate = -i(vs$candidate)" \
        "let core_$candidate = [device $cell.xp11 pfet_01v8_lvt]\[id\]" \
        "let g1_$candidate = v($cell.g1)" \
        "let s2_$candidate = v($cell.s2)" \
        "let x_$candidate = v($cell.x)" \
        "let bias_$candidate = i(vl$candidate)"]
    if {$variant eq "nostart"} {
        lappend lines "let start_$candidate = 0"
    } else {
        lappend lines "let start_$candidate = [device $cell.xms1 nfet_01v8_lvt]\[id\]"
    }
    if {$candidate eq "a"} {
        lappend lines "let s3_a = v($cell.s3)"
    }
    return $lines
}

# Both candidates side by side, each on its own supply, with the bias
# output held at 0.5 V as the op-amp's NMOS diode would hold it
proc reference::bench_lines {{suffix {}} {supply "{vdd}"}} {
    set lines {}
    foreach candidate {a b} cell {dt_reference dt_reference_mos} {
        lappend lines "vs$candidate vdd$candidate 0 $supply" \
            "vl$candidate ibias$candidate 0 0.5" \
            "x$candidate vdd$candidate vref$candidate ibias$candidate 0 $cell$suffix"
    }
    return $lines
}

proc reference::op_names {} {
    set names {}
    foreach candidate {a b} {
        lappend names {*}[figure_names $candidate] idd15_$candidate
    }
    return $names
}

# Operating point at the point's supply, then the supply current at 1.5 V
proc reference::op_deck {point cells} {
    variable supply
    set lines [list "* Swing reference operating point, [point_text $point]" \
        [kit::header_for $point] ".include $cells" "" {*}[bench_lines] "" .control op]
    foreach candidate {a b} {
        lappend lines {*}[figure_lines $candidate] {*}[echo [figure_names $candidate]]
    }
    lappend lines "alter vsa $supply" "alter vsb $supply" op \
        "let idd15_a = -i(vsa)" "let idd15_b = -i(vsb)" {*}[echo {idd15_a idd15_b}] .endc .end
    return [join $lines \n]
}

proc reference::startup_names {} {
    set names {}
    foreach candidate {a b} {
        foreach figure {vsw_end core_end start_end start_peak x_end} {
            lappend names ${figure}_$candidate
        }
    }
    return $names
}

# Start-up from every node at 0 V without an operating point. The supply
# ramps over the ramp time and is held for the settle time.
proc reference::startup_deck {name cells variant table} {
    variable ramp
    variable settle
    variable ramp_step
    set point [kit::corner $name]
    set suffix [expr {$variant eq "nostart" ? "_nostart" : ""}]
    set stop [expr {$ramp + $settle}]
    set lines [list "* Swing reference start-up from 0 V, $name, $variant" \
        [kit::header_for $point] ".include $cells" "" {*}[bench_lines $suffix \
        "pwl(0 0 [format %g $ramp] {vdd})"] ""]

    # every node discharged
    set initial {}
    foreach candidate {a b} cell {dt_reference dt_reference_mos} {
        lappend initial v(vdd$candidate)=0 v(vref$candidate)=0 v(ibias$candidate)=0
        foreach node [nodes $cell $table] {
            if {$node in {VDD VREF IBIAS VSS} || ($variant eq "nostart" && [string match XMS* $node])} {
                continue
            }
            lappend initial "v(x$candidate.[string tolower $node])=0"
        }
    }
    lappend lines ".ic [join $initial { }]" "" .control

    # ramp from 0 V
    set probes [list [device xa.xp11 pfet_01v8_lvt]\[id\] [device xb.xp11 pfet_01v8_lvt]\[id\]]
    if {$variant ne "nostart"} {
        lappend probes [device xa.xms1 nfet_01v8_lvt]\[id\] [device xb.xms1 nfet_01v8_lvt]\[id\]
    }
    lappend lines "save all [join $probes { }]" "tran [format %g $ramp_step] [format %g $stop] uic"
    set at [format %g $stop]
    set from [format %g $ramp]
    foreach candidate {a b} {
        lappend lines "let drop_$candidate = v(vdd$candidate) - v(vref$candidate)" \
            "meas tran vsw_end_$candidate find drop_$candidate at=$at" \
            "meas tran core_end_$candidate find [device x$candidate.xp11 pfet_01v8_lvt]\[id\] at=$at" \
            "meas tran x_end_$candidate find v(x$candidate.x) at=$at"
        if {$variant eq "nostart"} {
            lappend lines "let start_end_$candidate = 0" "let start_peak_$candidate = 0"
        } else {
            set probe [device x$candidate.xms1 nfet_01v8_lvt]\[id\]
            lappend lines "meas tran start_end_$candidate find $probe at=$at" \
                "meas tran start_peak_$candidate max $probe from=0 to=$from"
        }
    }
    lappend lines {*}[echo [startup_names]] .endc .end
    return [join $lines \n]
}

proc reference::mc_names {} {
    variable copies
    set names {}
    for {set index 1} {$index <= $copies} {incr index} {
        lappend names vsw_$index
    }
    return $names
}

# Copies of dt_reference at the design point with the kit's mismatch
# switched on. Each instance draws its own deviations, and the seed is
# fixed so that a rerun gives the same draw.
proc reference::mc_deck {cells} {
    variable copies
    variable design
    variable seed
    set lines [list "* Swing reference mismatch, $copies copies at [point_text $design]" \
        [kit::header_for $design] ".param MC_MM_SWITCH=1" ".options seed=$seed" ".include $cells" ""]
    for {set index 1} {$index <= $copies} {incr index} {
        lappend lines "vs$index vdd$index 0 {vdd}" "vl$index ibias$index 0 0.5" \
            "x$index vdd$index vref$index ibias$index 0 dt_reference"
    }
    lappend lines "" .control op
    for {set index 1} {$index <= $copies} {incr index} {
        lappend lines "let vsw_$index = v(vdd$index) - v(vref$index)"
    }
    lappend lines {*}[echo [mc_names]] .endc .end
    return [join $lines \n]
}

# Hand-sizing bench at the design point: the native's gate voltage at the
# core current with its source at the target drop, two poly lengths at
# 0.3 V, and the PMOS mirror diode at the core current
proc reference::hand_deck {} {
    variable design
    variable current
    variable swing
    variable finger
    variable poly
    variable trial
    set w [dict get $finger w]
    set l [dict get $finger l]
    set vdd [dict get $design vdd]
    set lines [list "* Swing reference hand-sizing operating points, [point_text $design]" \
        [kit::header_for $design] "" \
        "vnd nd 0 1" "vng ng 0 0.4" "vns ns 0 [format %g $swing]" \
        "xnat nd ng ns 0 sky130_fd_pr__nfet_03v3_nvt w=$w l=$l [geometry $w]"]
    foreach length $trial {
        lappend lines "vr$length r$length 0 [format %g $swing]" \
            "xr$length r$length 0 0 sky130_fd_pr__[dict get $poly device] w=[dict get $poly w] l=$length"
    }
    lappend lines "ip pd 0 [format %g $current]" "vpp pt 0 $vdd" \
        "xp pd pd pt pt sky130_fd_pr__pfet_01v8_lvt w=5 l=2 [geometry 5]" "" .control op \
        "let vsg_mirror = $vdd - v(pd)"
    foreach length $trial {
        lappend lines "let r_$length = -[format %g $swing] / i(vr$length)"
    }
    lappend lines {*}[echo [lrange [hand_names] 1 end]] \
        "dc vng -0.2 0.8 0.0005" \
        "meas dc vg_native when i(vnd)=-[format %g $current]" \
        "let vgs_native = vg_native - [format %g $swing]" {*}[echo vgs_native] .endc .end
    return [join $lines \n]
}

proc reference::hand_names {} {
    variable trial
    return [concat vgs_native vsg_mirror [lmap length $trial {format r_%s $length}]]
}

proc reference::parse {text names} {
    return [kit::values $text $names {value\s+}]
}

# ----------------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------------

# Lvt fingers at the core current whose gate voltage reaches the native's
# gate voltage, so that the follower's source sits at the target drop. The
# count with the gate voltage nearest the target is taken.
proc reference::core_fingers {target} {
    variable current
    variable finger
    set best {}
    for {set count 1} {$count <= 80} {incr count} {
        set vgs [gmid::vgs_carrying nfet_01v8_lvt tt [dict get $finger w] [dict get $finger l] \
            [clip_vds $target] [expr {$current / $count}] 1e-6]
        set error [expr {abs($vgs - $target)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $count $error $vgs]
        }
    }
    return $best
}

proc reference::clip_vds {value} {
    set axis [dict get [gmid::table nfet_01v8_lvt tt] vds]
    return [expr {min(max($value, [lindex $axis 0]), [lindex $axis end])}]
}

# Poly unit length for a resistance, between the two trial lengths
proc reference::unit_length {resistance measured} {
    variable trial
    lassign $trial short long
    set low [dict get $measured r_$short]
    set high [dict get $measured r_$long]
    if {$high <= $low} {
        error "poly resistance does not rise with length ($low, $high ohm)"
    }
    return [expr {$short + ($resistance - $low) * ($long - $short) / ($high - $low)}]
}

# Size table and the hand figures behind it, from the bench's printed values
proc reference::hand {measured} {
    variable current
    variable swing
    variable finger
    variable poly
    variable sink_fingers
    variable diode
    set w [dict get $finger w]
    set l [dict get $finger l]
    set vgs_native [dict get $measured vgs_native]
    set target [expr {$swing + $vgs_native}]
    lassign [core_fingers $target] fingers miss vgs_lvt

    # V-to-I poly of four units; output follower at twice the current into
    # half the poly, and the drop poly equal to it
    set r1 [expr {$swing / $current}]
    set units [dict get $poly units]
    set length [format %.2f [unit_length [expr {$r1 / $units}] $measured]]

    # PMOS diode of B at the tt density that gives the target drop
    set sink [expr {$current * $sink_fingers / $fingers}]
    set point [gmid::at pfet_01v8_lvt tt [dict get $diode w] [dict get $diode l] $swing $swing]
    set per_finger [dict get $point id]
    set diode_fingers [expr {max(1, round($sink / $per_finger))}]

    set pw [dict get $poly w]
    set pd [dict get $poly device]
    set table [list]
    foreach cell {dt_reference dt_reference_mos} {
        lappend table \
            $cell XP1 pfet_01v8_lvt 5 2 1 parallel \
            $cell XP2 pfet_01v8_lvt 5 2 1 parallel \
            $cell XP3 pfet_01v8_lvt 5 2 1 parallel \
            $cell XM1 nfet_01v8_lvt $w $l $fingers parallel \
            $cell XM2 nfet_03v3_nvt $w $l 1 parallel \
            $cell XR1 $pd $pw $length $units series
        if {$cell eq "dt_reference"} {
            lappend table \
                $cell XM3 nfet_03v3_nvt $w $l 2 parallel \
                $cell XR3 $pd $pw $length [expr {$units / 2}] series \
                $cell XR2 $pd $pw $length [expr {$units / 2}] series
        } else {
            lappend table \
                $cell XMB nfet_01v8_lvt $w $l $sink_fingers parallel \
                $cell XPD pfet_01v8_lvt [dict get $diode w] [dict get $diode l] $diode_fingers parallel
        }
        lappend table \
            $cell XPU pfet_01v8_lvt 0.42 20 2 series \
            $cell XMN nfet_01v8_lvt $w $l 8 parallel \
            $cell XMS nfet_01v8_lvt 0.42 1 1 parallel
    }
    size_rows $table

    set copy [expr {$current * 8 / $fingers}]
    set notes [dict create \
        XP1 "mirror, Vsg [format %.3f [dict get $measured vsg_mirror]] V at [format %g [expr {$current * 1e6}]] uA, tt" \
        XP2 "mirror diode" \
        XP3 "bias output, one copy of the core current" \
        XM1 "[format %.3f $vgs_lvt] V at [format %.3g [expr {$current * 1e6 / $fingers}]] uA a finger against [format %.3f $target] V wanted, tt table" \
        XM2 "Vgs [format %.3f $vgs_native] V at [format %g [expr {$current * 1e6}]] uA with its source at [format %g $swing] V, tt" \
        XR1 "[format %.1f [expr {$r1 / 1e3}]] kohm for [format %g $swing] V at [format %g [expr {$current * 1e6}]] uA, tt" \
        XM3 "two fingers at twice the core current, density of XM2" \
        XR3 "half of XR1" \
        XR2 "equal to XR3, so V_SW = dV" \
        XMB "[format %.3g [expr {$sink * 1e6}]] uA, $sink_fingers fingers at the density of XM1" \
        XPD "[format %.3g [expr {$per_finger * 1e9}]] nA a finger at Vsg [format %g $swing] V, tt table" \
        XPU "pull-up of the start-up inverter, two in series" \
        XMN "[format %.3g [expr {$copy * 1e6}]] uA copy that pulls X low once the core runs" \
        XMS "pulls PG low while X is high"]
    return [dict create table $table notes $notes fingers $fingers vgs_lvt $vgs_lvt \
        vgs_native $vgs_native r1 $r1 length $length sink $sink diode_fingers $diode_fingers \
        per_finger $per_finger measured $measured]
}

proc reference::run_hand {scratch} {
    set folder [file join $scratch hand]
    file delete -force $folder
    set text [kit::ngspice $folder [hand_deck]]
    if {[catch {parse $text [hand_names]} measured]} {
        error "hand-sizing run: $measured"
    }
    return [hand $measured]
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# Matching constants from the kit's global model file, each over sqrt(w l)
# of one device in um
proc reference::matching {} {
    variable matching
    if {![info exists matching]} {
        set matching [kit::matching {
        nfet   sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt
        pfet   sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
        native sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat
        poly   sw_mm_sky130_fd_pr__res_xhigh_po
        }]
    }
    return $matching
}

# Drop sigma of dt_reference by hand, in V. The output follower's
# threshold moves V_SW one for one, and the drop to follower poly ratio
# moves it in proportion. The loop's own devices move G1 through the core
# current, which the wide lvt diode turns into 1/gm of it. The kit scales
# the native's threshold deviation by 1.37 (0.026 * 10 / w + 0.974).
proc reference::hand_sigma {sizes} {
    variable swing
    variable current
    set table [dict get $sizes table]
    set constants [matching]
    set cell dt_reference
    set m1 [size $cell XM1 $table]
    set m3 [size $cell XM3 $table]
    set m2 [size $cell XM2 $table]
    set p1 [size $cell XP1 $table]
    set r1 [size $cell XR1 $table]
    set r2 [size $cell XR2 $table]

    set scale [expr {1.37 * (0.026 * 10 / [dict get $m3 w] + 0.974)}]
    set native_unit [expr {$scale * [dict get $constants native] \
        / sqrt([dict get $m3 w] * [dict get $m3 l])}]
    set follower [expr {$native_unit / sqrt([dict get $m3 count])}]
    set loop_native [expr {$native_unit / sqrt([dict get $m2 count])}]

    set fingers [dict get $m1 count]
    set point [gmid::at nfet_01v8_lvt tt [dict get $m1 w] [dict get $m1 l] [dict get $sizes vgs_lvt] \
        [clip_vds [dict get $sizes vgs_lvt]]]
    set gm_id [dict get $point gm_id]
    set diode [expr {[dict get $constants nfet] / sqrt($fingers * [dict get $m1 w] * [dict get $m1 l])}]
    set r_loop [expr {$swing / $current}]
    set core_shift [expr {1.0 / ($gm_id * $swing)}]

    # per-unit poly sigma, relative
    set unit_sigma [expr {[dict get $constants poly] / sqrt([dict get $r1 w] * [dict get $r1 l])}]
    set ratio [expr {$unit_sigma * sqrt(1.0 / [dict get $r2 count] + 1.0 / [dict get [size $cell XR3 $table] count])}]
    set r1_sigma [expr {$unit_sigma / sqrt([dict get $r1 count])}]
    set pmos [expr {sqrt(2) * [dict get $constants pfet] / sqrt([dict get $p1 w] * [dict get $p1 l])}]
    set pmos_gm_id [dict get [gmid::at pfet_01v8_lvt tt 5 1 \
        [dict get $sizes measured vsg_mirror] 0.55] gm_id]

    set parts [dict create \
        follower $follower \
        diode    $diode \
        loop     [expr {$loop_native * $core_shift}] \
        mirror   [expr {$pmos * $pmos_gm_id / $gm_id}] \
        r1       [expr {$r1_sigma / $gm_id}] \
        ratio    [expr {$ratio * $swing}]]
    set total 0.0
    dict for {name value} $parts {
        set total [expr {$total + $value ** 2}]
    }
    dict set parts total [expr {sqrt($total)}]
    return $parts
}

# Sample sigma of the mismatch run, in V
proc reference::sample_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs two samples or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($sum / ($count - 1))}]]
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# The reference's share of the band once the loop's error and the
# mismatch are taken out, as a fraction of the swing
proc reference::share {sigma} {
    variable band
    variable loop_error
    variable sigmas
    variable swing
    if {![number $sigma] || $sigma < 0} {
        error "mismatch sigma must be a number of 0 or more, got '$sigma'"
    }
    return [expr {$band - $loop_error - $sigmas * $sigma / $swing}]
}

# Names of every limit a drop fails: the band and the reference's share
proc reference::drop_flags {vsw share} {
    variable band
    variable swing
    if {![number $vsw]} {
        error "drop is not a number: '$vsw'"
    }
    set deviation [expr {abs($vsw - $swing) / $swing}]
    set flags {}
    if {$deviation > $band} {
        lappend flags band
    }
    if {$deviation > $share} {
        lappend flags share
    }
    return $flags
}

# Start-up flags of one candidate: the core must reach half its operating
# current, and the start-up device must then carry under the limit
proc reference::start_flags {values candidate} {
    variable start_limit
    variable started_ratio
    foreach name [list core_$candidate core_end_$candidate start_end_$candidate] {
        if {![dict exists $values $name] || ![number [dict get $values $name]]} {
            error "start-up value $name is missing or not a number"
        }
    }
    set core [expr {abs([dict get $values core_$candidate])}]
    set end [expr {abs([dict get $values core_end_$candidate])}]
    set device [expr {abs([dict get $values start_end_$candidate])}]
    set flags {}
    if {$end < $started_ratio * $core} {
        lappend flags off
    }
    if {$device > $start_limit * $end} {
        lappend flags start_current
    }
    return $flags
}

# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

# The row with the largest (max) or smallest (min) value of a column.
# Ties go to the row listed first.
proc reference::pick {order rows column} {
    return [kit::pick $order $rows $column]
}

# Slopes across the matrix: supply sensitivity between 1.3 and 1.8 V at
# each process and temperature, temperature drift between -40 and 125 C at
# each process and supply
proc reference::slopes {rows candidate} {
    set table {}
    foreach row $rows {
        if {[dict get $row kind] ne "matrix" || [dict get $row candidate] ne $candidate} {
            continue
        }
        dict set table [dict get $row process] [dict get $row vdd] [dict get $row temp] \
            [dict get $row vsw_mv]
    }
    set supply {}
    set drift {}
    dict for {process entry} $table {
        foreach temp {-40 125} {
            if {[dict exists $entry 1.3 $temp] && [dict exists $entry 1.8 $temp]} {
                lappend supply [dict create where "$process [format %g $temp] C" value \
                    [expr {([dict get $entry 1.8 $temp] - [dict get $entry 1.3 $temp]) / 0.5}]]
            }
        }
        foreach vdd {1.3 1.8} {
            if {[dict exists $entry $vdd -40] && [dict exists $entry $vdd 125]} {
                lappend drift [dict create where "$process $vdd V" value \
                    [expr {([dict get $entry $vdd 125] - [dict get $entry $vdd -40]) / 165.0}]]
            }
        }
    }
    return [dict create supply $supply drift $drift]
}

# The entry of the largest magnitude
proc reference::largest {entries} {
    set best {}
    foreach entry $entries {
        if {$best eq "" || abs([dict get $entry value]) > abs([dict get $best value])} {
            set best $entry
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc reference::result_text {title values} {
    return [write_table [header $title] [dict keys $values] [list $values]]
}

proc reference::read_values {path names} {
    if {[catch {read_table [read_file $path] $names} rows]} {
        error "bad result $path: $rows"
    }
    if {[llength $rows] != 1} {
        error "bad result $path: [llength $rows] rows, expected 1"
    }
    set row [lindex $rows 0]
    set text [join [lmap name $names {format "value %s = %s" $name [dict get $row $name]}] \n]
    if {[catch {parse $text $names} values]} {
        error "bad result $path: $values"
    }
    return $values
}

proc reference::job {name scratch} {
    set cells [file normalize [file join $scratch cells.spice]]
    set bare [file normalize [file join $scratch cells_nostart.spice]]
    set sizes [file normalize [file join $scratch sizes.tcl]]
    foreach path [list $cells $bare $sizes] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }
    set table [read_file $sizes]
    set folder [file normalize [file join $scratch $name]]
    file delete -force $folder
    lassign [split $name :] kind target
    switch -- $kind {
        op {
            set point [dict get [points] $target]
            set names [op_names]
            set text [kit::ngspice $folder [op_deck $point $cells]]
        }
        start - nostart {
            set names [startup_names]
            set deck [startup_deck $target [expr {$kind eq "start" ? $cells : $bare}] $kind $table]
            set text [kit::ngspice $folder $deck]
        }
        mc {
            set names [mc_names]
            set text [kit::ngspice $folder [mc_deck $cells]]
        }
        default {
            error "unknown job '$name'"
        }
    }
    if {[catch {parse $text $names} values]} {
        error "$name: $values"
    }
    commit [dict create [file join $folder result.tsv] [result_text "Printed values of $name" $values]]
    return $values
}

proc reference::job_names {options} {
    set names {}
    foreach point [dict get $options only_list] {
        lappend names op:$point
    }
    foreach corner [dict get $options start_list] {
        lappend names start:$corner nostart:$corner
    }
    if {[dict get $options mc]} {
        lappend names mc
    }
    return $names
}

proc reference::job_value_names {name} {
    switch -- [lindex [split $name :] 0] {
        op      {return [op_names]}
        mc      {return [mc_names]}
        default {return [startup_names]}
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

proc reference::millivolts {value} {
    return [format %.2f [expr {$value * 1e3}]]
}

proc reference::microamps {value} {
    return [format %.4g [expr {abs($value) * 1e6}]]
}

# One report row a point and candidate
proc reference::op_rows {name values share} {
    set point [dict get [points] $name]
    set rows {}
    foreach candidate {a b} cell {dt_reference dt_reference_mos} {
        set row [dict create point $name kind [dict get $point kind] process [dict get $point process] \
            vdd [dict get $point vdd] temp [dict get $point temp] res [dict get $point res] \
            cap [dict get $point cap] candidate $cell]
        dict set row vsw_mv [millivolts [dict get $values vsw_$candidate]]
        dict set row idd_ua [microamps [dict get $values idd_$candidate]]
        dict set row idd15_ua [microamps [dict get $values idd15_$candidate]]
        dict set row core_ua [microamps [dict get $values core_$candidate]]
        dict set row g1_mv [millivolts [dict get $values g1_$candidate]]
        dict set row s2_mv [millivolts [dict get $values s2_$candidate]]
        dict set row s3_mv [expr {$candidate eq "a" ? [millivolts [dict get $values s3_a]] : "-"}]
        dict set row start_na [format %.4g [expr {abs([dict get $values start_$candidate]) * 1e9}]]
        dict set row bias_ua [microamps [dict get $values bias_$candidate]]
        set flags [drop_flags [dict get $values vsw_$candidate] $share]
        dict set row flags [expr {[llength $flags] ? [join $flags ,] : "ok"}]
        lappend rows $row
    }
    return $rows
}

# Start-up rows, with the conducting state taken from the corner's
# operating-point run
proc reference::start_rows {corner variant values operating} {
    foreach candidate {a b} {
        dict set values vsw_$candidate [dict get $operating vsw_$candidate]
        dict set values core_$candidate [dict get $operating core_$candidate]
    }
    set rows {}
    foreach candidate {a b} cell {dt_reference dt_reference_mos} {
        set flags [start_flags $values $candidate]
        lappend rows [dict create corner $corner variant $variant candidate $cell \
            vsw_op_mv [millivolts [dict get $values vsw_$candidate]] \
            core_op_ua [microamps [dict get $values core_$candidate]] \
            vsw_end_mv [millivolts [dict get $values vsw_end_$candidate]] \
            core_end_ua [microamps [dict get $values core_end_$candidate]] \
            start_end_na [format %.4g [expr {abs([dict get $values start_end_$candidate]) * 1e9}]] \
            start_peak_ua [microamps [dict get $values start_peak_$candidate]] \
            flags [expr {[llength $flags] ? [join $flags ,] : "ok"}]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------------

variable reference::report_columns {point kind process vdd temp res cap candidate vsw_mv idd_ua
    idd15_ua core_ua g1_mv s2_mv s3_mv start_na bias_ua flags}

proc reference::report_text {rows share} {
    variable report_columns
    variable swing
    variable band
    set lines [header "Swing reference runs, one row a point and candidate"]
    lappend lines "# drop       vsw_mv = VDD - VREF; target [format %g [expr {$swing * 1e3}]] mV" \
        "# flags      band: outside +/-[format %g [expr {$band * 100}]] %; share: outside the reference's\
            share of +/-[format %.2f [expr {$share * 100}]] %" \
        "# currents   idd at the point's supply and idd15 at 1.5 V, with the 0.5 V bias load;\
            core is the PMOS mirror output"
    return [write_table $lines $report_columns $rows]
}

proc reference::sizes_text {sizes} {
    set lines [header "Hand-sized swing reference devices, one row an instance"]
    lappend lines "# w l        um; count is fingers in parallel, or units in series for poly and the pull-up"
    set rows {}
    foreach row [size_rows [dict get $sizes table]] {
        set instance [dict get $row instance]
        lappend rows [dict merge $row [dict create device sky130_fd_pr__[dict get $row device] \
            need [dict get $sizes notes $instance]]]
    }
    return [write_table $lines {cell instance device w l count join need} $rows]
}

proc reference::budget_text {entries} {
    set lines [header "Swing reference budget figures, one row a corner and item"]
    return [write_table $lines {corner item value unit note} \
        [lmap entry $entries {lassign $entry corner item value unit note
            dict create corner $corner item $item value $value unit $unit note $note}]]
}

proc reference::start_text {rows} {
    set lines [header "Swing reference start-up runs from 0 V, one row a corner, variant and candidate"]
    return [write_table $lines {corner variant candidate vsw_op_mv core_op_ua vsw_end_mv core_end_ua
        start_end_na start_peak_ua flags} $rows]
}

# ----------------------------------------------------------------------------
# Figures across the runs
# ----------------------------------------------------------------------------

proc reference::spread {rows cell} {
    set chosen [lmap row $rows {expr {[dict get $row candidate] eq $cell ? $row : [continue]}}]
    set high [pick max $chosen vsw_mv]
    set low [pick min $chosen vsw_mv]
    return [dict create high $high low $low]
}

# Largest deviation from the swing, as a fraction
proc reference::deviation {spread} {
    variable swing
    set target [expr {$swing * 1e3}]
    set high [dict get $spread high vsw_mv]
    set low [dict get $spread low vsw_mv]
    return [expr {max(abs($high - $target), abs($low - $target)) / $target}]
}

# The candidate with the smaller largest deviation
proc reference::choose {deviations} {
    set best {}
    dict for {cell value} $deviations {
        if {![number $value]} {
            error "deviation of $cell is not a number: '$value'"
        }
        if {$best eq "" || $value < [dict get $deviations $best]} {
            set best $cell
        }
    }
    if {$best eq ""} {
        error "no candidate to choose from"
    }
    return $best
}

proc reference::sigma_used {hand sample} {
    if {$sample eq ""} {
        return $hand
    }
    return [expr {max($hand, $sample)}]
}

proc reference::budget_rows {rows sizes sigma share spreads choice} {
    variable swing
    variable loop_error
    set entries {}
    foreach corner [kit::corner_names] {
        foreach row $rows {
            if {[dict get $row point] ne $corner} {
                continue
            }
            if {[dict get $row candidate] eq "dt_reference"} {
                lappend entries [list $corner vsw_a [dict get $row vsw_mv] mV "VDD - VREF of dt_reference"]
                lappend entries [list $corner reference_ma [format %.4f [expr {[dict get $row idd15_ua] / 1e3}]] \
                    mA "dt_reference at 1.5 V with its 0.5 V bias load"]
            } else {
                lappend entries [list $corner vsw_b [dict get $row vsw_mv] mV "VDD - VREF of dt_reference_mos"]
            }
        }
    }
    foreach cell {dt_reference dt_reference_mos} tag {a b} {
        if {![dict exists $spreads $cell]} {
            continue
        }
        set spread [dict get $spreads $cell]
        lappend entries [list all vsw_${tag}_max [dict get $spread high vsw_mv] mV \
            "largest, at [dict get $spread high point]"] \
            [list all vsw_${tag}_min [dict get $spread low vsw_mv] mV \
            "smallest, at [dict get $spread low point]"] \
            [list all deviation_$tag [format %.2f [expr {[deviation $spread] * 100}]] % \
            "largest distance from [format %g [expr {$swing * 1e3}]] mV over the points run"]
    }
    lappend entries [list all mismatch_sigma_a [format %.2f [expr {$sigma * 1e3}]] mV \
        "one sigma of the drop, the larger of the hand estimate and the mismatch run"] \
        [list all loop_error [format %g [expr {$loop_error * 100}]] % "placeholder for the loop's own error"] \
        [list all reference_share [format %.2f [expr {$share * 100}]] % \
            "15 % less the loop error and 3 sigma of mismatch"] \
        [list all choice [dict get $choice cell] - [dict get $choice note]]
    return $entries
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

proc reference::where {row} {
    return "[dict get $row point] ([dict get $row process], [dict get $row vdd] V,\
        [dict get $row temp] C, res [dict get $row res])"
}

proc reference::summary_text {data} {
    variable swing
    variable current
    variable loop_error
    variable band
    dict with data {}
    set lines [list "Swing reference sizing summary" "Generator: sizing/reference.tcl" ""]
    set table [dict get $sizes table]
    set fingers [dict get $sizes fingers]

    lappend lines "1. Design" ""
    lappend lines "dt_reference is a self-biased threshold-difference core. A wide nfet_01v8_lvt diode\
        (XM1, $fingers fingers) and an nfet_03v3_nvt follower (XM2) carry equal currents through a\
        PMOS mirror, and the follower's source sits at dV = Vgs(lvt) - Vgs(native) above ground.\
        The poly XR1 turns dV into the core current, [format %g [expr {$current * 1e6}]] uA by hand\
        at tt. A second native follower (XM3, two fingers) copies dV onto XR3, half of XR1, and\
        sinks that current through XR2, equal to XR3, from VDD, so V_SW = dV R2 / R3 below VDD.\
        The drop poly and the follower poly are the same res_xhigh_po unit, so their temperature\
        and corner coefficients cancel in the ratio."
    lappend lines "The PTAT term is taken inside the core. The lvt diode runs at 1/$fingers of the\
        native's current density, so dV is the threshold difference at equal density less the\
        weak-inversion gate-voltage difference nUT ln($fingers) of two lvt devices at unequal\
        density. The plan added that term, because it expected dV to fall with temperature. In\
        the kit models the core's dV rises with temperature instead, because the native's source\
        sits at dV (body effect) and the poly's negative coefficient raises the core current with\
        temperature, so the term is subtracted here. The lvt diode's density sets the drop and\
        the cancellation together."
    lappend lines "nfet_03v3_nvt is listed in the specification as the op-amp's level-shifting\
        follower only. Its use in the reference core (XM2, XM3 and the same pair in\
        dt_reference_mos) is a use beyond that list. Its model bins cover lengths from 0.5 to\
        0.9 um only, so its drain-induced barrier lowering cannot be cut by a longer channel."
    lappend lines "dt_reference_mos takes the drop across a pfet_01v8_lvt diode (XPD) in weak\
        inversion, fed from a copy of the same core current (XMB), with no poly in the drop\
        path. Its core is the core of dt_reference. Both cells have a start-up inverter (XPU,\
        XMN) whose output X holds the start-up device XMS on while G1 is low, so that XMS pulls\
        the PMOS gates down, and a bias output IBIAS that sources one copy of the core current\
        into the op-amp."
    lappend lines ""

    lappend lines "2. Sizes" ""
    lappend lines "The devices are given in the following table as count times width over length in\
        um, with the hand figure behind each one. The count is fingers in parallel, or units in\
        series for the poly and the pull-up."
    lappend lines "" [format "  %-17s %-8s %-15s %-16s %s" cell instance device size figure]
    foreach row [size_rows $table] {
        set join [expr {[dict get $row join] eq "series" ? " ser" : ""}]
        lappend lines [format "  %-17s %-8s %-15s %-16s %s" [dict get $row cell] [dict get $row instance] \
            [dict get $row device] "[dict get $row count] x [dict get $row w]/[dict get $row l]$join" \
            [dict get $sizes notes [dict get $row instance]]]
    }
    lappend lines ""

    lappend lines "3. Drop over the matrix and the crossings" ""
    set counts {}
    foreach row $rows {
        dict incr counts [dict get $row kind]
    }
    set points [lsort -unique [lmap row $rows {dict get $row point}]]
    lappend lines "Operating points were run at [llength $points] points: the 20 matrix points,\
        each process at 1.5 V and 27 C, the 7 locked corners with their resistor and capacitor\
        corners, and 6 crossings of passives against transistors (ss with low poly at -40 and\
        125 C, ff at 1.3 V and 125 C with low and with high poly, and ff with high poly at 1.8 V\
        at both temperatures). The drop is VDD - VREF with VREF unloaded, as the follower gate it drives draws no current."
    if {[llength $points] < 38} {
        lappend lines "This was a partial run ([join $points {, }])."
    }
    lappend lines "" "The largest and smallest drop of each candidate over those points are given in\
        the following table, with the largest distance from [format %g [expr {$swing * 1e3}]] mV."
    lappend lines "" [format "  %-17s %-9s %-46s %-9s %-46s %s" candidate "max mV" where "min mV" where \
        "worst %"]
    dict for {cell spread} $spreads {
        lappend lines [format "  %-17s %-9s %-46s %-9s %-46s %.2f" $cell [dict get $spread high vsw_mv] \
            [where [dict get $spread high]] [dict get $spread low vsw_mv] [where [dict get $spread low]] \
            [expr {[deviation $spread] * 100}]]
    }
    lappend lines ""
    lappend lines "The drop by group of points is given in the following table in mV, as the\
        smallest and largest of each group."
    lappend lines "" [format "  %-17s %-16s %-16s %-16s %s" candidate matrix "1.5 V, 27 C" "locked corners" crossings]
    foreach cell {dt_reference dt_reference_mos} {
        set fields {}
        foreach kind {matrix mid corner cross} {
            set group [lmap row $rows {expr {[dict get $row candidate] eq $cell && [dict get $row kind] eq $kind
                ? $row : [continue]}}]
            if {[llength $group]} {
                lappend fields "[dict get [pick min $group vsw_mv] vsw_mv] - [dict get [pick max $group vsw_mv] vsw_mv]"
            } else {
                lappend fields -
            }
        }
        lappend lines [format "  %-17s %-16s %-16s %-16s %s" $cell {*}$fields]
    }
    lappend lines ""
    if {[llength [dict get $slopes dt_reference supply]]} {
        lappend lines "The supply sensitivity (dV_SW/dVDD between 1.3 and 1.8 V, in mV/V) and the\
            temperature drift (between -40 and 125 C, in uV/K) over the matrix are given in the\
            following table as the mean and the largest magnitude with where it falls."
        lappend lines "" [format "  %-17s %-10s %-22s %-10s %s" candidate "supply" "largest" "drift" "largest"]
        foreach cell {dt_reference dt_reference_mos} {
            set supply [dict get $slopes $cell supply]
            set drift [dict get $slopes $cell drift]
            set mean_supply [expr {[tcl::mathop::+ {*}[lmap entry $supply {dict get $entry value}]] / [llength $supply]}]
            set mean_drift [expr {[tcl::mathop::+ {*}[lmap entry $drift {dict get $entry value}]] / [llength $drift]}]
            set worst_supply [largest $supply]
            set worst_drift [largest $drift]
            lappend lines [format "  %-17s %-10.1f %-22s %-10.1f %s" $cell $mean_supply \
                "[format %.1f [dict get $worst_supply value]] at [dict get $worst_supply where]" \
                [expr {$mean_drift * 1e3}] \
                "[format %.1f [expr {[dict get $worst_drift value] * 1e3}]] at [dict get $worst_drift where]"]
        }
        lappend lines ""
    }
    set failed [lmap row $rows {expr {[dict get $row flags] eq "ok" ? [continue] : $row}}]
    if {[llength $failed]} {
        lappend lines "The following points fall outside a limit. band marks a drop outside\
            +/-[format %g [expr {$band * 100}]] % of [format %g [expr {$swing * 1e3}]] mV, and share\
            one outside the reference's share of [format %.2f [expr {$share * 100}]] %."
        lappend lines ""
        foreach row $failed {
            lappend lines [format "  %-17s %-24s %-9s %s" [dict get $row candidate] [dict get $row point] \
                [dict get $row vsw_mv] [dict get $row flags]]
        }
    } else {
        lappend lines "Every point of both candidates lies within the reference's share."
    }
    lappend lines ""

    lappend lines "4. Start-up" ""
    if {[llength $starts]} {
        lappend lines "Each locked corner was run from every node at 0 V (uic, .ic at 0 V on every\
            node, no operating point), with VDD ramped from 0 V over\
            [format %g [expr {$reference::ramp * 1e6}]] us and held for\
            [format %g [expr {$reference::settle * 1e6}]] us. The variant nostart is the same cell\
            without XMS. The results are given in the following table: the drop and core current\
            at the operating point and at the end of the run, and the start-up device's current\
            at the end and its peak during the ramp. off marks a core under half its operating\
            current at the end, and start_current a start-up device above 1 % of the core current."
        lappend lines "" [format "  %-14s %-8s %-17s %-8s %-9s %-9s %-10s %-9s %-9s %s" corner variant \
            candidate "op mV" "op uA" "end mV" "end uA" "XMS nA" "peak uA" flags]
        foreach row $starts {
            lappend lines [format "  %-14s %-8s %-17s %-8s %-9s %-9s %-10s %-9s %-9s %s" \
                [dict get $row corner] [dict get $row variant] [dict get $row candidate] \
                [dict get $row vsw_op_mv] [dict get $row core_op_ua] [dict get $row vsw_end_mv] \
                [dict get $row core_end_ua] [dict get $row start_end_na] [dict get $row start_peak_ua] \
                [dict get $row flags]]
        }
        set bare [lmap row $starts {expr {[dict get $row variant] eq "nostart" ? $row : [continue]}}]
        set stuck [lmap row $bare {expr {"off" in [split [dict get $row flags] ,] ? $row : [continue]}}]
        set failed [lmap row $starts {expr {[dict get $row variant] eq "start" && [dict get $row flags] ne "ok"
            ? $row : [continue]}}]
        lappend lines "" "[expr {[llength $failed] ? "[llength $failed] runs with the start-up device\
            fail a start-up limit." : "Every run with the start-up device reaches its conducting state,\
            and the start-up device then carries under 1 % of the core current."}]\
            [expr {[llength $stuck] ? "Without it, [llength $stuck] of [llength $bare] runs stay in the\
            zero-current state." : "Without it, every run also reached the conducting state, so these\
            runs do not show a zero-current state. The native follower conducts below its threshold\
            while G1 is still at 0 V, and the mirror loop grows that current, so the start-up device\
            was not exercised by the ramp."}]"
    } else {
        lappend lines "No start-up run was made."
    }
    lappend lines ""

    lappend lines "5. Mismatch" ""
    lappend lines "The hand estimate of the drop's sigma in dt_reference comes from the kit's matching\
        constants in models_global.spice and the tt tables. Its parts are given in the following\
        table in mV."
    lappend lines ""
    dict for {name value} $hand_sigma {
        lappend lines [format "  %-10s %.3f" $name [expr {$value * 1e3}]]
    }
    lappend lines ""
    if {$sample ne ""} {
        lappend lines "A mismatch run of $reference::copies copies in one deck at tt, 1.5 V and 27 C\
            (MC_MM_SWITCH=1, seed $reference::seed) gave a mean of\
            [format %.2f [expr {[dict get $sample mean] * 1e3}]] mV and a sigma of\
            [format %.3f [expr {[dict get $sample sigma] * 1e3}]] mV. The budget takes the larger\
            figure, [format %.3f [expr {$sigma * 1e3}]] mV\
            ([format %.2f [expr {$sigma / $swing * 100}]] % of the swing)."
    } else {
        lappend lines "No mismatch run was made, so the budget takes the hand figure,\
            [format %.3f [expr {$sigma * 1e3}]] mV."
    }
    lappend lines ""

    lappend lines "6. Budget and choice" ""
    lappend lines "The swing row allows +/-[format %g [expr {$band * 100}]] %. With\
        [format %g [expr {$loop_error * 100}]] % set aside for the loop's own error (a placeholder)\
        and 3 sigma of mismatch, the reference's own share is +/-[format %.2f [expr {$share * 100}]] %,\
        or [format %.1f [expr {$swing * 1e3 * (1 - $share)}]] to\
        [format %.1f [expr {$swing * 1e3 * (1 + $share)}]] mV."
    lappend lines [dict get $choice text]
    lappend lines ""

    lappend lines "7. Run" ""
    lappend lines "The runs took [format %.1f $elapsed] s of wall time for $runs ngspice runs,\
        [dict get $options jobs] at a time, after the hand-sizing run."
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------

proc reference::choice {spreads share} {
    variable swing
    set deviations {}
    dict for {cell spread} $spreads {
        dict set deviations $cell [deviation $spread]
    }
    set cell [choose $deviations]
    set worst [dict get $deviations $cell]
    set others [lmap {name value} $deviations {expr {$name eq $cell ? [continue] :
        "$name [format %.2f [expr {$value * 100}]] %"}}]
    if {$worst <= $share} {
        set verdict "holds"
        set text "$cell is chosen. Its drop stays within [format %.2f [expr {$worst * 100}]] % of\
            [format %g [expr {$swing * 1e3}]] mV over every point run, inside the reference's share\
            of [format %.2f [expr {$share * 100}]] %[expr {[llength $others] ? ", against [join $others {, }]" : ""}]."
    } else {
        set verdict "exceeds"
        set text "$cell is chosen, as the candidate closest to [format %g [expr {$swing * 1e3}]] mV\
            ([format %.2f [expr {$worst * 100}]] % at worst[expr {[llength $others] ? ", against [join $others {, }]" : ""}]).\
            No candidate holds the drop within the reference's share of\
            [format %.2f [expr {$share * 100}]] % over every point run."
    }
    set note "$verdict the share: worst [format %.2f [expr {$worst * 100}]] % against\
        [format %.2f [expr {$share * 100}]] %"
    return [dict create cell $cell worst $worst note $note text $text]
}

proc reference::finish {options sizes results elapsed} {
    variable copies
    set hand_sigma [hand_sigma $sizes]
    set sample {}
    if {[dict exists $results mc]} {
        set values [dict get $results mc]
        set sample [sample_sigma [lmap name [mc_names] {dict get $values $name}]]
    }
    set sigma [sigma_used [dict get $hand_sigma total] [expr {$sample eq "" ? "" : [dict get $sample sigma]}]]
    set share [share $sigma]

    set rows {}
    set starts {}
    dict for {name values} $results {
        lassign [split $name :] kind target
        switch -- $kind {
            op      {lappend rows {*}[op_rows $target $values $share]}
            start - nostart {
                if {![dict exists $results op:$target]} {
                    error "start-up run at $target has no operating-point run beside it"
                }
                lappend starts {*}[start_rows $target $kind $values [dict get $results op:$target]]
            }
        }
    }
    if {![llength $rows]} {
        error "no operating-point run to report"
    }
    set spreads {}
    set slopes {}
    foreach cell {dt_reference dt_reference_mos} {
        dict set spreads $cell [spread $rows $cell]
        dict set slopes $cell [slopes $rows $cell]
    }
    set choice [choice $spreads $share]
    set budget [budget_rows $rows $sizes $sigma $share $spreads $choice]
    set runs [llength [dict keys $results]]
    set data [dict create sizes $sizes rows $rows starts $starts spreads $spreads slopes $slopes \
        hand_sigma $hand_sigma sample $sample sigma $sigma share $share choice $choice \
        options $options elapsed $elapsed runs $runs]

    set out [dict get $options out]
    set files [dict create \
        [file join $out report.tsv]  [report_text $rows $share] \
        [file join $out startup.tsv] [start_text $starts] \
        [file join $out sizes.tsv]   [sizes_text $sizes] \
        [file join $out cells.spice] [cells_text [dict get $sizes table]] \
        [file join $out budget.tsv]  [budget_text $budget] \
        [file join $out summary.txt] [summary_text $data]]
    commit $files
    return "reference: wrote [join [lmap path [dict keys $files] {file tail $path}] {, }] in $out"
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc reference::usage {} {
    return "usage: tclsh sizing/reference.tcl ?--jobs n? ?--out folder? ?--scratch folder? ?--only point?"
}

proc reference::options {arguments} {
    variable root
    variable jobs_limit
    set options [dict create jobs $jobs_limit out [file join $root sizing reference] \
        scratch [file join $root build sizing reference] only {} job {}]
    foreach {option value} [kit::option_pairs $arguments {--jobs --out --scratch --only --job} [usage]] {
        if {$option eq "--jobs"} {
            kit::jobs $value $jobs_limit
        }
        dict set options [string range $option 2 end] $value
    }
    set known [points]
    set only [dict get $options only]
    if {$only ne "" && ![dict exists $known $only]} {
        error "unknown point '$only' (known: the matrix points such as tt_1v3_m40, the points\
            tt_1v5_27 to fs_1v5_27, the locked corners [join [kit::corner_names] {, }], and the\
            crossings [join [lmap name [dict keys $known] {expr {[string match x_* $name] ? $name : [continue]}}] {, }])"
    }
    set job [dict get $options job]
    if {$job ne ""} {
        lassign [split $job :] kind target
        if {!($kind eq "mc" && $target eq "")
            && !($kind eq "op" && [dict exists $known $target])
            && !($kind in {start nostart} && $target in [kit::corner_names])} {
            error "unknown job '$job'"
        }
    }
    if {$only eq ""} {
        dict set options only_list [dict keys $known]
        dict set options start_list [kit::corner_names]
        dict set options mc 1
    } else {
        dict set options only_list [list $only]
        dict set options start_list [expr {$only in [kit::corner_names] ? [list $only] : {}}]
        dict set options mc [expr {$only eq "tt"}]
    }
    foreach key {out scratch} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    return $options
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc reference::prepare {options} {
    set scratch [dict get $options scratch]
    set sizes [run_hand $scratch]
    set table [dict get $sizes table]
    commit [dict create \
        [file join $scratch cells.spice] [cells_text $table] \
        [file join $scratch cells_nostart.spice] [cells_text $table nostart] \
        [file join $scratch sizes.tcl] $table]
    return $sizes
}

proc reference::run_jobs {options} {
    variable script
    set scratch [dict get $options scratch]
    set names [job_names $options]
    set jobs {}
    foreach name $names {
        lappend jobs [list $name [list [info nameofexecutable] $script --job $name --scratch $scratch]]
    }
    lassign [kit::pool reference [dict get $options jobs] $jobs] failed waiting
    if {[llength $failed]} {
        error "[llength $failed] runs failed ([join $failed {, }]), $waiting not started"
    }
    set results {}
    foreach name $names {
        set path [file join $scratch $name result.tsv]
        dict set results $name [read_values $path [job_value_names $name]]
    }
    return $results
}

proc reference::main {arguments} {
    set options [kit::start reference reference::options reference::job $arguments]

    # Tables and the hand-sizing run before the pool
    if {[catch {gmid::require} message]} {
        puts stderr "reference: $message"
        exit 2
    }
    if {[catch {prepare $options} sizes]} {
        puts stderr "reference: hand sizing failed: $sizes"
        exit 1
    }

    set begin [clock milliseconds]
    if {[catch {run_jobs $options} results]} {
        puts stderr "reference: $results"
        exit 1
    }
    set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]
    if {[catch {finish $options $sizes $results $elapsed} message]} {
        puts stderr "reference: $message"
        exit 1
    }
    puts $message
    puts [format "reference: runs took %.1f s" $elapsed]
    exit 0
}

package provide dubtile::reference 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq $::reference::script} {
    reference::main $::argv
}
