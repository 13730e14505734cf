# ============================================================================
# gmid_sweep.tcl    gm/ID tables of the lvt devices from ngspice
# ============================================================================

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval sweep {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]

    # Finger widths must sit on a bin edge of the kit's discrete models
    variable devices {
        nfet_01v8_lvt {polarity n  lmin 0.15  widths {0.42 1 1.65 3 5}  lengths {0.15 0.5 1 1.2}}
        pfet_01v8_lvt {polarity p  lmin 0.35  widths {0.42 1 3 5}       lengths {0.35 0.5 1}}
    }

    variable vgs_start  0
    variable vgs_step   0.05
    variable vds_points {0.05 0.1 0.2 0.35 0.55 0.8}
    variable diffusion  0.29
    variable vectors    {id gm gds gmbs vgs vds vth cgg cgso cgdo cgbo cgd capbd cdb}
    variable errors     {{^\s*Error} {^\s*\S*error:} {singular matrix} {no such vector}
                         {simulation\(s\) aborted} {Timestep too small}}
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc sweep::usage {} {
    return "usage: tclsh sizing/gmid_sweep.tcl ?--jobs N? ?--corner NAME,...?\
        ?--device NAME,...? ?--out DIR? ?--scratch DIR? ?--kit NAME?"
}

proc sweep::options {arguments} {
    variable root
    variable devices

    set options [dict create jobs 3 corners [kit::corner_names] \
        devices [dict keys $devices] out [file join $root sizing gmid] \
        scratch [file join $root build gmid] kit sky130A job 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "--job"} {
            dict set options job 1
            continue
        }
        if {$option ni {--jobs --corner --device --out --scratch --kit}} {
            error "unknown option '$option'\n[usage]"
        }
        if {![llength $arguments]} {
            error "$option needs a value\n[usage]"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --jobs    { dict set options jobs $value }
            --corner  { dict set options corners [split $value ,] }
            --device  { dict set options devices [split $value ,] }
            --out     { dict set options out [file normalize $value] }
            --scratch { dict set options scratch [file normalize $value] }
            --kit     { dict set options kit $value }
        }
    }

    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
        error "--jobs must be 1, 2 or 3, got '$jobs'"
    }
    gmid::kit [dict get $options kit]
    foreach corner [dict get $options corners] {
        kit::corner $corner
    }
    set names {}
    foreach device [dict get $options devices] {
        lappend names [gmid::device_name $device]
    }
    dict set options devices $names
    return $options
}

# ----------------------------------------------------------------------------
# Sizes and axes
# ----------------------------------------------------------------------------

# Bin edges in um, read from the kit's typical discrete model file
proc sweep::bins {device} {
    set kit [file dirname [file dirname [file dirname [kit::library]]]]
    set path [file join $kit libs.ref sky130_fd_pr spice sky130_fd_pr__${device}__tt.pm3.spice]
    if {![file readable $path]} {
        error "model file not found: $path"
    }
    set text [kit::read_file $path]
    set edges {}
    foreach {- value} [regexp -all -inline -nocase {\mw(?:min|max)\s*=\s*(\S+)} $text] {
        lappend edges [format %.4g [expr {$value * 1e6}]]
    }
    if {![llength $edges]} {
        error "no width bins in $path"
    }
    return [lsort -real -unique $edges]
}

proc sweep::sizes {device} {
    variable devices
    set spec [dict get $devices $device]
    set edges [bins $device]
    foreach width [dict get $spec widths] {
        if {[lsearch -real $edges $width] < 0} {
            error "width $width um of $device is not a bin edge ([join $edges { }] um)"
        }
    }
    foreach length [dict get $spec lengths] {
        if {$length < [dict get $spec lmin]} {
            error "length $length um of $device is under [dict get $spec lmin] um"
        }
    }
    set sizes {}
    foreach width [dict get $spec widths] {
        foreach length [dict get $spec lengths] {
            lappend sizes $width $length
        }
    }
    return $sizes
}

proc sweep::vgs_axis {vdd} {
    variable vgs_start
    variable vgs_step
    set count [expr {round(($vdd - $vgs_start) / $vgs_step) + 1}]
    if {abs($vgs_start + ($count - 1) * $vgs_step - $vdd) > 1e-9} {
        error "vdd $vdd V is not on the $vgs_step V grid from $vgs_start V"
    }
    set axis {}
    for {set index 0} {$index < $count} {incr index} {
        lappend axis [format %.4g [expr {$vgs_start + $index * $vgs_step}]]
    }
    return $axis
}

proc sweep::vds_axis {vdd} {
    variable vds_points
    set axis {}
    foreach vds $vds_points {
        if {$vds < $vdd} {
            lappend axis $vds
        }
    }
    return [concat $axis $vdd]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc sweep::names {device index} {
    variable vectors
    set names {}
    foreach vector $vectors {
        lappend names "@m.x$index.msky130_fd_pr__$device\[$vector\]"
    }
    return $names
}

# The PMOS sits with source and body at ground and negative gate and drain
# sources, so the sweep reads in magnitudes for both devices.
proc sweep::deck {device corner} {
    variable devices
    variable vgs_step
    variable diffusion
    set vdd [dict get [kit::corner $corner] vdd]
    set vgs [vgs_axis $vdd]
    set sign [expr {[dict get $devices $device polarity] eq "n" ? 1 : -1}]

    set lines [list "* gm/ID sweep of $device at $corner" [kit::header $corner] ""]
    lappend lines "vg g 0 dc [expr {$sign * [lindex $vgs 0]}]" "vd d 0 dc 0" ""
    set index 0
    foreach {width length} [sizes $device] {
        incr index
        set area [format %.4g [expr {$diffusion * $width}]]
        set perimeter [format %.4g [expr {2 * ($width + $diffusion)}]]
        lappend lines "x$index d g 0 0 sky130_fd_pr__$device w=$width l=$length nf=1\
            ad=$area as=$area pd=$perimeter ps=$perimeter"
    }

    lappend lines "" .control "set wr_singlescale" "set wr_vecnames"
    for {set item 1} {$item <= $index} {incr item} {
        lappend lines "save [join [names $device $item] { }]"
    }
    set step 0
    foreach vds [vds_axis $vdd] {
        incr step
        lappend lines "alter vd dc = [expr {$sign * $vds}]" \
            "dc vg [expr {$sign * [lindex $vgs 0]}] [expr {$sign * $vdd}] [expr {$sign * $vgs_step}]"
        for {set item 1} {$item <= $index} {incr item} {
            lappend lines "wrdata vds${step}_x$item.dat [join [names $device $item] { }]"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

# Returns one row a sweep point. The log is scanned for errors that ngspice
# reports without failing, and the data must hold exactly the rows and
# columns asked for.
proc sweep::parse {log data names rows} {
    variable errors
    foreach line [split $log \n] {
        foreach pattern $errors {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported: [string trim $line]"
            }
        }
    }

    set lines [lsearch -all -inline -not -regexp [split $data \n] {^\s*$}]
    if {![llength $lines]} {
        error "empty ngspice data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat v-sweep $names]
    if {$header ne $expected} {
        error "ngspice data header is '[join $header { }]', expected '[join $expected { }]'"
    }
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "ngspice data line $number has [llength $fields] values,\
                expected [llength $expected]"
        }
        foreach field $fields {
            if {![kit::number $field]} {
                error "ngspice data line $number holds '$field', not a number"
            }
        }
        lappend table $fields
    }
    if {[llength $table] != $rows} {
        error "ngspice data has [llength $table] rows, expected $rows"
    }
    return $table
}

# Turns one row of model values into table figures. The model's gm and gds
# are intrinsic, so they are scaled down by the feedback of the diffusion
# resistance, found from the drop between the applied and internal biases.
proc sweep::figures {row vgs vds} {
    variable vectors
    set swept [expr {abs([lindex $row 0])}]
    if {abs($swept - $vgs) > 1e-6} {
        error "ngspice swept vgs $swept where $vgs was expected"
    }
    foreach name $vectors value [lrange $row 1 end] {
        set model($name) [expr {double($value)}]
    }
    set id [expr {abs($model(id))}]
    if {$id <= 0} {
        error "no drain current at vgs $vgs vds $vds"
    }
    set gm  $model(gm)
    set gds $model(gds)
    set source_drop [expr {$vgs - abs($model(vgs))}]
    set drain_drop  [expr {$vds - abs($model(vds)) - $source_drop}]
    set feedback [expr {1 + ($source_drop * ($gm + $gds + $model(gmbs)) + $drain_drop * $gds) / $id}]

    set values [list $id [expr {$gm / $feedback}] [expr {$gds / $feedback}] \
        [expr {abs($model(vth))}] \
        [expr {$model(cgg) + $model(cgso) + $model(cgdo) + $model(cgbo)}] \
        [expr {$model(cgdo) - $model(cgd)}] \
        [expr {$model(capbd) - $model(cdb)}]]
    set result {}
    foreach value $values {
        lappend result [format %.4g $value]
    }
    return $result
}

# ----------------------------------------------------------------------------
# One table
# ----------------------------------------------------------------------------

proc sweep::notes {device corner} {
    variable script
    variable diffusion
    variable devices
    set setting [kit::corner $corner]
    set vdd [dict get $setting vdd]
    set spec [dict get $devices $device]
    set lines [list "# generated by sizing/[file tail $script]"]
    foreach {key value} [list \
        device   sky130_fd_pr__$device \
        corner   $corner \
        kit      [gmid::kit] \
        library  "\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
        process  [dict get $setting process] \
        vdd      $vdd \
        temp     [dict get $setting temp] \
        res      [dict get $setting res] \
        cap      [dict get $setting cap] \
        geometry "nf=1 ad=as=$diffusion*w pd=ps=2*(w+$diffusion)" \
        units    "um V A S F, pfet values are magnitudes" \
        figures  "gm gds at the terminals, cgg cgd cdb totals with overlap and junction" \
        widths   [dict get $spec widths] \
        lengths  [dict get $spec lengths] \
        vds      [vds_axis $vdd] \
        vgs      [vgs_axis $vdd]] {
        lappend lines [format "# %-9s %s" $key $value]
    }
    return $lines
}

proc sweep::table {device corner out scratch} {
    set vdd [dict get [kit::corner $corner] vdd]
    set vgs [vgs_axis $vdd]
    set vds [vds_axis $vdd]

    set folder [file join $scratch ${device}_$corner]
    file delete -force $folder
    set log [kit::ngspice $folder [deck $device $corner]]

    set lines [notes $device $corner]
    lappend lines [join $gmid::columns \t]
    set index 0
    foreach {width length} [sizes $device] {
        incr index
        set step 0
        foreach drain $vds {
            incr step
            set path [file join $folder vds${step}_x$index.dat]
            if {![file isfile $path]} {
                error "$device $corner: ngspice wrote no [file tail $path]"
            }
            if {[catch {
                set rows [parse $log [kit::read_file $path] [names $device $index] [llength $vgs]]
                foreach row $rows gate $vgs {
                    lappend lines [join [concat $width $length $gate $drain \
                        [figures $row $gate $drain]] \t]
                }
            } message]} {
                error "$device $corner w=$width l=$length vds=$drain: $message"
            }
        }
    }

    # Written under a temporary name and checked by the lookup's own parser
    file mkdir $out
    set final [file join $out ${device}_$corner.tsv]
    set part $final.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {gmid::parse [kit::read_file $part] $device $corner} message]} {
        file delete $part
        error "$device $corner: table check failed: $message"
    }
    file rename -force $part $final
    return $final
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc sweep::command {device corner options} {
    variable script
    return [list [info nameofexecutable] $script --job --device $device --corner $corner \
        --out [dict get $options out] --scratch [dict get $options scratch] \
        --kit [dict get $options kit]]
}

proc sweep::main {arguments} {
    if {[catch {options $arguments} options]} {
        puts stderr "gmid_sweep: $options"
        exit 2
    }

    # One table in this process
    if {[dict get $options job]} {
        set device [lindex [dict get $options devices] 0]
        set corner [lindex [dict get $options corners] 0]
        set begin [clock milliseconds]
        if {[catch {table $device $corner [dict get $options out] \
                [dict get $options scratch]} result]} {
            puts stderr $result
            exit 1
        }
        puts [format "%-32s %6.1f s" [file tail $result] \
            [expr {([clock milliseconds] - $begin) / 1000.0}]]
        exit 0
    }

    set begin [clock milliseconds]
    set jobs {}
    foreach device [dict get $options devices] {
        foreach corner [dict get $options corners] {
            lappend jobs [list "$device $corner" [command $device $corner $options]]
        }
    }
    lassign [kit::pool gmid_sweep [dict get $options jobs] $jobs] failed waiting
    if {[llength $failed]} {
        puts stderr "gmid_sweep: [llength $failed] failed, $waiting not started"
        exit 1
    }
    puts [format "gmid_sweep: done in %.1f s on %d jobs" \
        [expr {([clock milliseconds] - $begin) / 1000.0}] [dict get $options jobs]]
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq $::sweep::script} {
    sweep::main $::argv
}
