# ============================================================================
# gmid.tcl    gm/ID table lookup for hand sizing
# ============================================================================

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval gmid {
    namespace import ::kit::number ::kit::read_file
    variable folder  [file join [file dirname [file normalize [info script]]] gmid]
    variable kits    {sky130A}
    variable kit     sky130A
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable columns {w l vgs vds id gm gds vth cgg cgd cdb}
    variable figures {id gm gds vth cgg cgd cdb}
    variable notes   {device corner kit widths lengths vds vgs}

    # Figures that scale with width, and those blended on a log scale
    variable extensive {id gm gds cgg cgd cdb}
    variable geometric {vgs {id gm gds} vds {gds cgd} l {id gm gds cgg cgd cdb}}

    variable margin 1e-9
    variable tables
    array set tables {}
}

# ----------------------------------------------------------------------------
# Names, numbers and settings
# ----------------------------------------------------------------------------

proc gmid::device_name {device} {
    variable devices
    regsub {^sky130_fd_pr__} $device {} short
    if {$short ni $devices} {
        error "unknown device '$device' (known: [join $devices {, }])"
    }
    return $short
}

proc gmid::folder {args} {
    variable folder
    variable tables
    if {[llength $args] > 1} {
        error "usage: gmid::folder ?path?"
    }
    if {[llength $args]} {
        set folder [file normalize [lindex $args 0]]
        array unset tables
    }
    return $folder
}

proc gmid::kit {args} {
    variable kit
    variable kits
    variable tables
    if {[llength $args] > 1} {
        error "usage: gmid::kit ?name?"
    }
    if {[llength $args]} {
        set name [lindex $args 0]
        if {$name ni $kits} {
            error "unknown kit '$name' (known: [join $kits {, }])"
        }
        set kit $name
        array unset tables
    }
    return $kit
}

# ----------------------------------------------------------------------------
# Table parsing
# ----------------------------------------------------------------------------

# Rows must come in the order the sweep writes them (w, l, vds, vgs), on the
# axes named in the header, so a short or reordered table cannot pass.
proc gmid::parse {text device corner} {
    variable columns
    variable figures
    variable notes
    variable kit

    set table [dict create]
    set header {}
    set expected {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$header ne ""} {
                error "line $number: comment after the column header"
            }
            if {[regexp {^#\s*(\S+)\s+(.*?)\s*$} $line -> key value] && $key in $notes} {
                dict set table $key $value
            }
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            foreach column $columns {
                if {$column ni $fields} {
                    error "line $number: no column '$column' in the header"
                }
            }
            if {$fields ne $columns} {
                error "line $number: column header is '[join $fields { }]',\
                    expected '[join $columns { }]'"
            }
            set header $fields
            set expected [grid $table $device $corner $kit]
            dict set table w [dict get $table widths]
            dict set table l [dict get $table lengths]
            set total [expr {[llength $expected] / 4}]
            continue
        }

        if {[llength $fields] != [llength $columns]} {
            error "line $number: [llength $fields] fields, expected [llength $columns]"
        }
        foreach field $fields column $columns {
            if {![number $field]} {
                error "line $number: $column is not a number: '$field'"
            }
        }
        if {$count >= $total} {
            error "line $number: more rows than the $total of the header's grid"
        }
        set point [lrange $expected [expr {4 * $count}] [expr {4 * $count + 3}]]
        foreach value [lrange $fields 0 3] want $point column {w l vgs vds} {
            if {abs($value - $want) > 1e-6} {
                error "line $number: $column is $value, expected $want\
                    (w=[lindex $point 0] l=[lindex $point 1] vds=[lindex $point 3] vgs=[lindex $point 2])"
            }
        }
        foreach column $figures value [lrange $fields 4 end] {
            if {$column in {id gm gds} && $value <= 0} {
                error "line $number: $column must be positive, got $value"
            }
            dict lappend table $column [expr {double($value)}]
        }
        incr count
    }

    if {$header eq ""} {
        error "no column header"
    }
    if {$count < $total} {
        error "table ends after $count of $total rows"
    }
    return $table
}

# Checks the header notes and returns the expected (w, l, vgs, vds) of
# every row in order, flattened.
proc gmid::grid {table device corner kit} {
    variable notes
    foreach key $notes {
        if {![dict exists $table $key]} {
            error "no '# $key' line before the column header"
        }
    }
    foreach {key want} [list device $device corner $corner kit $kit] {
        set found [dict get $table $key]
        regsub {^sky130_fd_pr__} $found {} found
        if {$found ne $want} {
            error "table is for $key '$found', expected '$want'"
        }
    }
    foreach key {widths lengths vds vgs} {
        set axis [dict get $table $key]
        if {![llength $axis]} {
            error "'# $key' line is empty"
        }
        set last {}
        foreach value $axis {
            if {![number $value] || $value < 0 || ($value == 0 && $key ne "vgs")} {
                error "'# $key' holds '$value', not a positive number"
            }
            if {$last ne "" && $value <= $last} {
                error "'# $key' is not in rising order"
            }
            set last $value
        }
    }
    set points {}
    foreach w [dict get $table widths] {
        foreach l [dict get $table lengths] {
            foreach vds [dict get $table vds] {
                foreach vgs [dict get $table vgs] {
                    lappend points $w $l $vgs $vds
                }
            }
        }
    }
    return $points
}

# ----------------------------------------------------------------------------
# Loading and cache
# ----------------------------------------------------------------------------

proc gmid::table {device corner} {
    variable tables
    set device [device_name $device]
    kit::corner $corner
    set key "$device $corner"
    if {[info exists tables($key)]} {
        return $tables($key)
    }
    set path [file join [folder] ${device}_$corner.tsv]
    if {![file isfile $path]} {
        error "no gm/ID table $path"
    }
    if {[catch {parse [read_file $path] $device $corner} table]} {
        error "bad gm/ID table $path: $table"
    }
    set tables($key) $table
    return $table
}

proc gmid::widths {device corner} {
    return [dict get [table $device $corner] w]
}

proc gmid::lengths {device corner} {
    return [dict get [table $device $corner] l]
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

# Returns the lower index and the fraction toward the next axis point.
# Lengths are blended on log l, so a figure that follows a power of l
# (current, capacitance) is matched between two tabulated lengths.
proc gmid::bracket {table name x} {
    variable margin
    set unit [expr {$name in {w l} ? "um" : "V"}]
    if {![number $x]} {
        error "$name '$x' is not a number"
    }
    set axis [dict get $table $name]
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$x < $first - $margin || $x > $last + $margin} {
        error "$name $x $unit is outside the table of [dict get $table device]\
            at [dict get $table corner] ($first to $last $unit)"
    }
    set count [llength $axis]
    if {$count == 1} {
        return {0 0.0}
    }
    set index 0
    while {$index < $count - 2 && $x > [lindex $axis [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    if {$name eq "l"} {
        set fraction [expr {log($x / $low) / log($high / double($low))}]
    } else {
        set fraction [expr {($x - $low) / double($high - $low)}]
    }
    return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
}

proc gmid::blend {points fraction logs} {
    lassign $points low high
    if {$fraction == 0} {
        return $low
    }
    set result {}
    dict for {figure a} $low {
        set b [dict get $high $figure]
        if {$figure in $logs} {
            dict set result $figure [expr {exp(log($a) + $fraction * (log($b) - log($a)))}]
        } else {
            dict set result $figure [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return $result
}

proc gmid::sample {table index} {
    variable figures
    set point {}
    foreach figure $figures {
        dict set point $figure [lindex [dict get $table $figure] $index]
    }
    return $point
}

# Blends along vgs, then vds, then l, then w. Currents, conductances and
# capacitances are blended per um of width and scaled back, so a width
# between two tabulated fingers stays proportional.
proc gmid::at {device corner w l vgs vds} {
    variable geometric
    variable extensive
    set table [table $device $corner]
    lassign [bracket $table w $w] width_index width_fraction
    lassign [bracket $table l $l] length_index length_fraction
    lassign [bracket $table vds $vds] drain_index drain_fraction
    lassign [bracket $table vgs $vgs] gate_index gate_fraction
    set lengths [llength [dict get $table l]]
    set drains [llength [dict get $table vds]]
    set gates [llength [dict get $table vgs]]

    set per_width {}
    foreach width_step [expr {$width_fraction > 0 ? {0 1} : {0}}] {
        set row [expr {$width_index + $width_step}]
        set by_length {}
        foreach length_step [expr {$length_fraction > 0 ? {0 1} : {0}}] {
            set by_drain {}
            foreach drain_step [expr {$drain_fraction > 0 ? {0 1} : {0}}] {
                set base [expr {(($row * $lengths + $length_index + $length_step) * $drains \
                    + $drain_index + $drain_step) * $gates + $gate_index}]
                set low [sample $table $base]
                if {$gate_fraction > 0} {
                    set low [blend [list $low [sample $table [expr {$base + 1}]]] $gate_fraction \
                        [dict get $geometric vgs]]
                }
                lappend by_drain $low
            }
            lappend by_length [blend $by_drain $drain_fraction [dict get $geometric vds]]
        }
        set point [blend $by_length $length_fraction [dict get $geometric l]]
        set finger [lindex [dict get $table w] $row]
        foreach figure $extensive {
            dict set point $figure [expr {[dict get $point $figure] / $finger}]
        }
        lappend per_width $point
    }

    set result [blend $per_width $width_fraction {}]
    foreach figure $extensive {
        dict set result $figure [expr {[dict get $result $figure] * $w}]
    }
    dict set result gm_id [expr {[dict get $result gm] / [dict get $result id]}]
    return $result
}

# Loads the tables of both lvt devices at every locked corner, so that a
# missing table stops a program before its runs
proc gmid::require {} {
    variable devices
    foreach corner [kit::corner_names] {
        foreach device $devices {
            table $device $corner
        }
    }
}

# ----------------------------------------------------------------------------
# Inverse lookups
# ----------------------------------------------------------------------------

# gm/ID flattens and can rise slightly at the bottom of the sweep, so the
# crossing nearest the top of the vgs range is taken.
proc gmid::vgs_for {device corner w l vds gm_id} {
    if {![number $gm_id] || $gm_id <= 0} {
        error "gm/ID must be a positive number in 1/V, got '$gm_id'"
    }
    set axis [dict get [table $device $corner] vgs]
    set curve {}
    foreach vgs $axis {
        lappend curve [dict get [at $device $corner $w $l $vgs $vds] gm_id]
    }

    for {set index [expr {[llength $axis] - 2}]} {$index >= 0} {incr index -1} {
        set low [lindex $curve $index]
        set high [lindex $curve [expr {$index + 1}]]
        if {($gm_id - $low) * ($gm_id - $high) > 0} {
            continue
        }
        set bottom [lindex $axis $index]
        set top [lindex $axis [expr {$index + 1}]]
        for {set step 0} {$step < 60 && $top - $bottom > 1e-9} {incr step} {
            set middle [expr {($bottom + $top) / 2.0}]
            set value [dict get [at $device $corner $w $l $middle $vds] gm_id]
            if {($value - $gm_id) * ($low - $gm_id) > 0} {
                set bottom $middle
            } else {
                set top $middle
            }
        }
        return [expr {($bottom + $top) / 2.0}]
    }
    error "gm/ID $gm_id is not reached by $device w=$w l=$l vds=$vds at $corner\
        ([format %.4g [tcl::mathfunc::min {*}$curve]] to\
        [format %.4g [tcl::mathfunc::max {*}$curve]] /V)"
}

# Gate voltage at which a device carries a current, by bisection on the
# table until the bracket is under tolerance (50 halvings at most). The
# current must lie inside the tabulated vgs range.
proc gmid::vgs_carrying {device corner w l vds current {tolerance 0}} {
    set axis [dict get [table $device $corner] vgs]
    set bottom [lindex $axis 0]
    set top [lindex $axis end]
    set low [dict get [at $device $corner $w $l $bottom $vds] id]
    set high [dict get [at $device $corner $w $l $top $vds] id]
    if {$current < $low || $current > $high} {
        error "$device w=$w l=$l vds=$vds at $corner cannot carry\
            [format %.4g $current] A inside vgs $bottom to $top V"
    }
    for {set step 0} {$step < 50 && $top - $bottom > $tolerance} {incr step} {
        set middle [expr {($bottom + $top) / 2.0}]
        if {[dict get [at $device $corner $w $l $middle $vds] id] < $current} {
            set bottom $middle
        } else {
            set top $middle
        }
    }
    return [expr {($bottom + $top) / 2.0}]
}

# Drain current per um of width (A/um) at a gm/ID
proc gmid::density {device corner w l vds gm_id} {
    set vgs [vgs_for $device $corner $w $l $vds $gm_id]
    return [expr {[dict get [at $device $corner $w $l $vgs $vds] id] / double($w)}]
}

# Without a finger width, the density is taken at the widest finger and the
# widest tabulated finger not above the total width is used.
proc gmid::width_for {device corner l vds gm_id current {finger {}}} {
    if {![number $current] || $current <= 0} {
        error "current must be a positive number in A, got '$current'"
    }
    if {$finger eq ""} {
        set widths [widths $device $corner]
        set widest [lindex $widths end]
        set total [expr {$current / [density $device $corner $widest $l $vds $gm_id]}]
        set finger [lindex $widths 0]
        foreach width $widths {
            if {$width <= $total} {
                set finger $width
            }
        }
    } elseif {![number $finger] || $finger <= 0} {
        error "finger width must be a positive number in um, got '$finger'"
    }

    set vgs [vgs_for $device $corner $finger $l $vds $gm_id]
    set density [expr {[dict get [at $device $corner $finger $l $vgs $vds] id] / double($finger)}]
    set width [expr {$current / $density}]
    return [dict create width $width fingers [expr {max(1, round($width / $finger))}] \
        finger $finger vgs $vgs density $density]
}

# ----------------------------------------------------------------------------
# Corner comparison
# ----------------------------------------------------------------------------

# Returns the corner and value of the largest (max) or smallest (min) of a
# dict of values by corner. Ties go to the corner listed first.
proc gmid::worst {order values} {
    if {$order ni {max min}} {
        error "order must be max or min, got '$order'"
    }
    if {[llength $values] % 2} {
        error "values must be a dict of corner and value, got '$values'"
    }
    if {![dict size $values]} {
        error "no values to compare"
    }
    set best {}
    dict for {corner value} $values {
        if {![number $value]} {
            error "value for $corner is not a number: '$value'"
        }
        if {$best eq ""
            || ($order eq "max" && $value > $best_value)
            || ($order eq "min" && $value < $best_value)} {
            set best $corner
            set best_value $value
        }
    }
    return [list $best $best_value]
}

proc gmid::across {device figure w l vgs vds {corners {}}} {
    if {![llength $corners]} {
        set corners [kit::corner_names]
    }
    set values {}
    foreach corner $corners {
        set point [at $device $corner $w $l $vgs $vds]
        if {![dict exists $point $figure]} {
            error "unknown figure '$figure' (known: [join [dict keys $point] {, }])"
        }
        dict set values $corner [dict get $point $figure]
    }
    return $values
}

package provide dubtile::gmid 1.0
