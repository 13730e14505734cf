# ============================================================================
# taps.tcl    tap weights g(n) from the pulse equation
# ============================================================================

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval taps {
    namespace import ::kit::number
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    # Pulse equation, times in units of tau
    variable count    7
    variable samples  200
    variable coarse   20
    variable targets  {monocycle 1 gauss5 5}

    # Search window: sigma, and one period of the sign pattern around the
    # middle of the taps so that the fit cannot slide to another tap pair
    variable sigma_range  {0.2 2.0}
    variable sigma_step   0.04
    variable offset_range {3.5 5.5}
    variable offset_step  0.1
    variable refine_steps 40
    variable residual_limit 0.6

    # Tap currents of the datasheet settings
    variable tail_full 0.8e-3
    variable ratio     16
}

# ----------------------------------------------------------------------------
# Target pulse
# ----------------------------------------------------------------------------

# Probabilist's Hermite polynomial He_k(x), by its recursion
proc taps::hermite {order x} {
    set previous 1.0
    if {$order == 0} {
        return $previous
    }
    set value $x
    for {set k 1} {$k < $order} {incr k} {
        set next [expr {$x * $value - $k * $previous}]
        set previous $value
        set value $next
    }
    return $value
}

# k-th derivative of exp(-(t - t0)^2 / 2 sigma^2), without its 1 / sigma^k
# scale, which the fit absorbs
proc taps::target {order sigma offset t} {
    set x [expr {($t - $offset) / $sigma}]
    set sign [expr {$order % 2 ? -1.0 : 1.0}]
    return [expr {$sign * [hermite $order $x] * exp(-0.5 * $x * $x)}]
}

# ----------------------------------------------------------------------------
# Projections
# ----------------------------------------------------------------------------

# Slot n covers [n, n + 1) and carries sign (-1)^n. The slot integrals come
# from the midpoint rule; the target energy is summed over +/- 10 sigma.
proc taps::project {order sigma offset {samples {}}} {
    variable count
    if {$samples eq ""} {
        set samples $taps::samples
    }
    set step [expr {1.0 / $samples}]
    set projections {}
    for {set n 1} {$n <= $count} {incr n} {
        set sum 0.0
        for {set i 0} {$i < $samples} {incr i} {
            set t [expr {$n + ($i + 0.5) * $step}]
            set sum [expr {$sum + [target $order $sigma $offset $t]}]
        }
        lappend projections [expr {($n % 2 ? -1.0 : 1.0) * $sum * $step}]
    }
    return $projections
}

proc taps::energy {order sigma {samples {}}} {
    if {$samples eq ""} {
        set samples $taps::samples
    }
    set step [expr {$sigma / $samples}]
    set sum 0.0
    set points [expr {20 * $samples}]
    for {set i 0} {$i < $points} {incr i} {
        set t [expr {-10.0 * $sigma + ($i + 0.5) * $step}]
        set value [target $order $sigma 0.0 $t]
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {$sum * $step}]
}

# Gram matrix of the signed slot pulses. The slots do not overlap, so it is
# diagonal with each entry the slot width.
proc taps::gram {} {
    variable count
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            lappend row [expr {$i == $j ? 1.0 : 0.0}]
        }
        lappend matrix $row
    }
    return $matrix
}

# ----------------------------------------------------------------------------
# Non-negative least squares
# ----------------------------------------------------------------------------

# Solves the square system by Gaussian elimination with partial pivoting
proc taps::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system in the tap fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Least squares on the passive set only, through the normal equations
proc taps::subsolve {gram projections passive} {
    set matrix {}
    set vector {}
    foreach i $passive {
        set row {}
        foreach j $passive {
            lappend row [lindex $gram $i $j]
        }
        lappend matrix $row
        lappend vector [lindex $projections $i]
    }
    set values [lrepeat [llength $projections] 0.0]
    if {[llength $passive]} {
        foreach i $passive value [solve $matrix $vector] {
            lset values $i $value
        }
    }
    return $values
}

# Lawson and Hanson's active-set method on G g = b with g >= 0
proc taps::nnls {gram projections} {
    set size [llength $projections]
    set weights [lrepeat $size 0.0]
    set passive {}
    for {set outer 0} {$outer < 3 * $size} {incr outer} {
        set best -1
        set most 1e-12
        for {set i 0} {$i < $size} {incr i} {
            if {$i in $passive} {
                continue
            }
            set gradient [lindex $projections $i]
            for {set j 0} {$j < $size} {incr j} {
                set gradient [expr {$gradient - [lindex $gram $i $j] * [lindex $weights $j]}]
            }
            if {$gradient > $most} {
                set most $gradient
                set best $i
            }
        }
        if {$best < 0} {
            return $weights
        }
        lappend passive $best

        for {set inner 0} {$inner < 3 * $size} {incr inner} {
            set trial [subsolve $gram $projections $passive]
            set negative 0
            set alpha 1.0
            foreach i $passive {
                if {[lindex $trial $i] <= 0} {
                    set negative 1
                    set old [lindex $weights $i]
                    set share [expr {$old / ($old - [lindex $trial $i])}]
                    if {$share < $alpha} {
                        set alpha $share
                    }
                }
            }
            if {!$negative} {
                set weights $trial
                break
            }
            for {set i 0} {$i < $size} {incr i} {
                lset weights $i [expr {[lindex $weights $i] + $alpha * ([lindex $trial $i] - [lindex $weights $i])}]
            }
            set kept {}
            foreach i $passive {
                if {[lindex $weights $i] > 1e-15} {
                    lappend kept $i
                } else {
                    lset weights $i 0.0
                }
            }
            set passive $kept
        }
    }
    error "tap fit did not converge"
}

# Relative rms residual of the fit, and the weights
proc taps::residual {order sigma offset {energy {}} {samples {}}} {
    if {$energy eq ""} {
        set energy [energy $order $sigma $samples]
    }
    set gram [gram]
    set projections [project $order $sigma $offset $samples]
    set weights [nnls $gram $projections]
    set fitted 0.0
    foreach g $weights b $projections {
        set fitted [expr {$fitted + 2.0 * $g * $b}]
    }
    set size [llength $weights]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set fitted [expr {$fitted - [lindex $weights $i] * [lindex $gram $i $j] * [lindex $weights $j]}]
        }
    }
    set share [expr {max(0.0, 1.0 - $fitted / $energy)}]
    return [list [expr {sqrt($share)}] $weights]
}

# ----------------------------------------------------------------------------
# Fit over sigma and offset
# ----------------------------------------------------------------------------

proc taps::check_order {order} {
    if {![string is integer -strict $order] || $order < 1 || $order > 11} {
        error "derivative order must be a whole number from 1 to 11, got '$order'"
    }
}

proc taps::order_of {name} {
    variable targets
    if {[dict exists $targets $name]} {
        return [dict get $targets $name]
    }
    error "unknown target '$name' (known: [join [dict keys $targets] {, }])"
}

# Golden-section search of a one-dimensional function on [low, high]
proc taps::golden {command low high steps} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$command $c]
    set fd [{*}$command $d]
    for {set i 0} {$i < $steps} {incr i} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$command $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$command $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

proc taps::by_sigma {order offset sigma} {
    return [lindex [residual $order $sigma $offset] 0]
}

proc taps::by_offset {order sigma energy offset} {
    return [lindex [residual $order $sigma $offset $energy] 0]
}

# Fits g(n) >= 0 to the order-th derivative of a Gaussian. Sigma and offset
# are searched unless given. Returns a dict with the weights normalized to
# the largest, sigma and offset in units of tau, and the residual.
proc taps::fit {order {sigma {}} {offset {}}} {
    variable sigma_range
    variable sigma_step
    variable offset_range
    variable offset_step
    variable refine_steps
    variable residual_limit
    variable coarse
    check_order $order
    foreach {name value} [list sigma $sigma offset $offset] {
        if {$value ne "" && ![number $value]} {
            error "$name must be a number in units of tau, got '$value'"
        }
    }
    if {$sigma ne "" && $sigma <= 0} {
        error "sigma must be positive, got '$sigma'"
    }

    # Coarse grid
    lassign $sigma_range sigma_low sigma_high
    lassign $offset_range offset_low offset_high
    set sigmas [expr {$sigma eq "" ? [grid $sigma_low $sigma_high $sigma_step] : [list $sigma]}]
    set offsets [expr {$offset eq "" ? [grid $offset_low $offset_high $offset_step] : [list $offset]}]
    set rows {}
    foreach s $sigmas {
        set energy [energy $order $s $coarse]
        foreach t $offsets {
            lappend rows [list [lindex [residual $order $s $t $energy $coarse] 0] $s $t]
        }
    }
    lassign [least $rows] value best_sigma best_offset

    # Refinement, one axis at a time
    for {set pass 0} {$pass < 3} {incr pass} {
        if {$sigma eq ""} {
            set low [expr {max($sigma_low, $best_sigma - $sigma_step)}]
            set high [expr {min($sigma_high, $best_sigma + $sigma_step)}]
            set best_sigma [golden [list taps::by_sigma $order $best_offset] $low $high $refine_steps]
        }
        if {$offset eq ""} {
            set energy [energy $order $best_sigma]
            set low [expr {max($offset_low, $best_offset - $offset_step)}]
            set high [expr {min($offset_high, $best_offset + $offset_step)}]
            set best_offset [golden [list taps::by_offset $order $best_sigma $energy] $low $high $refine_steps]
        }
    }
    if {$sigma eq "" && (abs($best_sigma - $sigma_low) < $sigma_step / 2
                         || abs($best_sigma - $sigma_high) < $sigma_step / 2)} {
        error "best sigma [format %.4g $best_sigma] tau lies on the edge of the search range $sigma_range"
    }

    lassign [residual $order $best_sigma $best_offset] value weights
    if {$value > $residual_limit || [tcl::mathfunc::max {*}$weights] <= 0} {
        error "no weight set fits the derivative of order $order: residual\
            [format %.1f [expr {100 * $value}]] % against a limit of\
            [format %.1f [expr {100 * $residual_limit}]] %"
    }
    return [dict create order $order sigma $best_sigma offset $best_offset \
        residual $value weights [normalize $weights]]
}

# Row {residual sigma offset} with the least residual; ties keep the first
proc taps::least {rows} {
    if {![llength $rows]} {
        error "no fit to compare"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] < [lindex $best 0]} {
            set best $row
        }
    }
    return $best
}

proc taps::normalize {weights} {
    set largest [tcl::mathfunc::max {*}$weights]
    if {$largest <= 0} {
        error "no positive weight to normalize to"
    }
    return [lmap g $weights {expr {$g / $largest}}]
}

proc taps::grid {low high step} {
    set points {}
    set count [expr {int(round(($high - $low) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$low + $i * $step}]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc taps::report {} {
    variable script
    variable targets
    variable tail_full
    variable ratio
    set lines [list "# tap weights g(n) from the pulse equation" \
        "# generator  sizing/[file tail $script]" \
        "# units      sigma and offset in tau, tail and input currents in uA"]
    lappend lines [join {setting order tau_over_sigma offset residual_pct n sign g tail_ua input_ua} \t]
    dict for {name order} $targets {
        set fit [fit $order]
        set n 0
        foreach g [dict get $fit weights] {
            incr n
            lappend lines [join [list $name $order \
                [format %.4f [expr {1.0 / [dict get $fit sigma]}]] \
                [format %.4f [dict get $fit offset]] \
                [format %.2f [expr {100 * [dict get $fit residual]}]] \
                $n [expr {$n % 2 ? "-" : "+"}] [format %.4f $g] \
                [format %.2f [expr {1e6 * $g * $tail_full}]] \
                [format %.3f [expr {1e6 * $g * $tail_full / $ratio}]]] \t]
        }
    }
    return "[join $lines \n]\n"
}

proc taps::main {arguments} {
    variable root
    set out [file join $root sizing taps]
    set order {}
    set sigma {}
    set offset {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --out    {set out $value}
            --target {set order [order_of $value]}
            --order  {check_order $value; set order $value}
            --sigma  {set sigma $value}
            --offset {set offset $value}
            default  {error "unknown option '$option' (known: --out, --target, --order, --sigma, --offset)"}
        }
    }

    # One fit printed, or the report of both settings written
    if {$order ne ""} {
        set fit [fit $order $sigma $offset]
        puts "order     $order"
        puts "sigma     [format %.5f [dict get $fit sigma]] tau (tau / [format %.4f [expr {1.0 / [dict get $fit sigma]}]])"
        puts "offset    [format %.5f [dict get $fit offset]] tau"
        puts "residual  [format %.3f [expr {100 * [dict get $fit residual]}]] %"
        puts "g         [join [lmap g [dict get $fit weights] {format %.5f $g}]]"
        return
    }
    if {$sigma ne "" || $offset ne ""} {
        error "--sigma and --offset need --target or --order"
    }
    set text [report]
    file mkdir $out
    set path [file join $out weights.tsv]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq $taps::script} {
    if {[catch {taps::main $argv} message]} {
        puts stderr "taps: $message"
        exit 1
    }
}
