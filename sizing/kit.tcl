# ============================================================================
# kit.tcl    corners, model headers and ngspice runs for sizing
# ============================================================================

namespace eval kit {
    variable corners {
        tt           {process tt vdd 1.5 temp 27  res nom  cap nom}
        ss_low_hot   {process ss vdd 1.3 temp 125 res high cap high}
        ss_low_cold  {process ss vdd 1.3 temp -40 res high cap high}
        ff_high_cold {process ff vdd 1.8 temp -40 res low  cap low}
        ff_high_hot  {process ff vdd 1.8 temp 125 res low  cap low}
        sf_low_cold  {process sf vdd 1.3 temp -40 res nom  cap nom}
        fs_low_hot   {process fs vdd 1.3 temp 125 res nom  cap nom}
    }
}

namespace eval kit {
    namespace export number read_file read_table write_table commit
}

# ----------------------------------------------------------------------------
# Numbers and files
# ----------------------------------------------------------------------------

# Tcl's own test takes nan, inf and hex, so a plain decimal form is asked for.
proc kit::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

proc kit::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every file is written under a temporary name first and renamed only when
# all of them are complete, so a failure leaves the old set in place.
proc kit::commit {files} {
    set parts {}
    try {
        dict for {path text} $files {
            file mkdir [file dirname $path]
            set part $path.part
            set handle [open $part w]
            puts -nonewline $handle $text
            close $handle
            lappend parts $part $path
        }
    } on error {message options} {
        foreach {part path} $parts {
            file delete -force $part
        }
        return -options $options $message
    }
    foreach {part path} $parts {
        file rename -force $part $path
    }
    return [dict keys $files]
}

# Tab-separated table after the given lines, columns in order
proc kit::write_table {lines columns rows} {
    lappend lines [join $columns \t]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            lappend fields [dict get $row $column]
        }
        lappend lines [join $fields \t]
    }
    return "[join $lines \n]\n"
}

proc kit::heading {title script} {
    return [list "# $title" "# generator  sizing/[file tail $script]"]
}

# Reads a tab-separated file with '#' comment lines and one header line.
proc kit::read_table {text columns} {
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            foreach column $columns {
                if {$column ni $fields} {
                    error "line $number: no column '$column'"
                }
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "line $number: [llength $fields] fields, expected [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {$header eq ""} {
        error "no column header"
    }
    return $rows
}

# Matching constants from the kit's global model file, by name. The kit
# applies each one over sqrt(w l) of one device (um).
proc kit::matching {names} {
    set path [file join [file dirname [library]] continuous models_global.spice]
    set text [read_file $path]
    set found {}
    foreach {key name} $names {
        if {![regexp -line -- "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![number $value]} {
            error "no matching constant $name in $path"
        }
        dict set found $key [expr {double($value)}]
        dict set found ${key}_name $name
    }
    return $found
}

# The row with the largest (max) or smallest (min) value of a column; ties
# go to the row listed first. With skip, rows whose value is empty are left
# out; otherwise every value must be a number.
proc kit::pick {order rows column {skip 0}} {
    if {$order ni {max min}} {
        error "order must be max or min, got '$order'"
    }
    set best {}
    foreach row $rows {
        if {![dict exists $row $column]} {
            error "row has no column '$column'"
        }
        set value [dict get $row $column]
        if {$skip && $value eq ""} {
            continue
        }
        if {![number $value]} {
            error "$column is not a number: '$value'"
        }
        if {$best eq ""
            || ($order eq "max" && $value > [dict get $best $column])
            || ($order eq "min" && $value < [dict get $best $column])} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "no row has a value of $column"
    }
    return $best
}

# Rows of a size table {cell instance device w l fingers ...}, each device
# one of devices, every PMOS at 0.35 um or longer
proc kit::size_rows {table devices} {
    if {[llength $table] % 6} {
        error "size table has [llength $table] fields, not rows of six"
    }
    set rows {}
    foreach {cell instance device w l fingers} $table {
        if {$device ni $devices} {
            error "$cell $instance: device '$device' is not allowed (allowed: [join $devices {, }])"
        }
        foreach {name value} [list w $w l $l] {
            if {![number $value] || $value <= 0} {
                error "$cell $instance: $name is not a positive number: '$value'"
            }
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$cell $instance: fingers is not a positive whole number: '$fingers'"
        }
        if {[string match pfet* $device] && $l < 0.35} {
            error "$cell $instance: PMOS length $l um is under 0.35 um"
        }
        lappend rows [dict create cell $cell instance $instance device $device w $w l $l fingers $fingers]
    }
    return $rows
}

proc kit::size_of {rows cell instance} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row instance] eq $instance} {
            return $row
        }
    }
    error "no size for $cell $instance"
}

# ----------------------------------------------------------------------------
# Command-line options
# ----------------------------------------------------------------------------

# Splits a command line into option and value pairs. Every option of known
# takes a value; a flag of flags stands alone and reads as 1.
proc kit::option_pairs {arguments known usage {flags {}}} {
    set pairs {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option in $flags} {
            lappend pairs $option 1
            continue
        }
        if {$option ni $known} {
            error "unknown option '$option'\n$usage"
        }
        if {![llength $arguments]} {
            error "option $option needs a value\n$usage"
        }
        set arguments [lassign $arguments value]
        if {$value eq "" || [string match -* $value]} {
            error "option $option needs a value, got '$value'\n$usage"
        }
        lappend pairs $option $value
    }
    return $pairs
}

proc kit::jobs {value limit} {
    if {![string is integer -strict $value] || $value < 1 || $value > $limit} {
        error "--jobs must be a whole number from 1 to $limit, got '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Corner lookup
# ----------------------------------------------------------------------------

proc kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc kit::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "model library not found: $path"
    }
    return $path
}

# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------

# The kit pairs its resistor and capacitor corners with tt only, so the
# process section is written out and its passive files are swapped here.
proc kit::header {name} {
    return [header_for [corner $name]]
}

# Header for any point {process vdd temp ?res? ?cap?}, named or not.
proc kit::header_for {point} {
    foreach key {process vdd temp} {
        if {![dict exists $point $key]} {
            error "corner point has no $key: $point"
        }
    }
    set process [dict get $point process]
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process '$process' (known: tt, ss, ff, sf, fs)"
    }
    foreach key {vdd temp} {
        if {![number [dict get $point $key]]} {
            error "$key of a corner point is not a number: '[dict get $point $key]'"
        }
    }
    set res nom
    set cap nom
    if {[dict exists $point res]} {set res [dict get $point res]}
    if {[dict exists $point cap]} {set cap [dict get $point cap]}
    foreach {key value} [list res $res cap $cap] {
        if {$value ni {nom low high}} {
            error "unknown $key corner '$value' (known: nom, low, high)"
        }
    }
    set library [library]
    set folder  [file dirname $library]

    set handle [open $library]
    set text [read $handle]
    close $handle
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {$inside && [string match .endl* $line]} {
            break
        }
        if {$inside} {
            lappend body $line
        } elseif {[regexp "^\\.lib\\s+$process\\s*\$" $line]} {
            set inside 1
        }
    }
    if {!$inside} {
        error "section $process not found in $library"
    }

    set lines {}
    foreach line $body {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            if {$res ne "nom" || $cap ne "nom"} {
                set file [string map [list res_nom res_$res cap_nom cap_$cap \
                    res_typical__cap_typical res_${res}__cap_$cap] $file]
            }
            lappend lines ".include [file join $folder $file]"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    lappend lines ".temp [dict get $point temp]" ".param vdd=[dict get $point vdd]"
    return [join $lines \n]
}

# Full matrix of 5 processes, 2 supplies and 2 temperatures, passives
# nominal. Names read like tt_1v3_m40.
proc kit::matrix {} {
    set points {}
    foreach process {tt ss ff sf fs} {
        foreach vdd {1.3 1.8} {
            foreach temp {-40 125} {
                set name ${process}_[string map {. v} $vdd]_[string map {- m} $temp]
                dict set points $name [list process $process vdd $vdd temp $temp res nom cap nom]
            }
        }
    }
    return $points
}

# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------

# One folder and one thread a run. Returns the log text; a run that ngspice
# reports as failed raises an error naming the folder.
proc kit::ngspice {folder deck} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $init

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=[pwd] ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed in $folder: [string range $message 0 200]"
    }
    foreach pattern {{^Error} {simulation\(s\) aborted} {Timestep too small} {could not find a valid modelname} {^Too (few|many) parameters}} {
        if {[regexp -line -nocase -- $pattern $text line]} {
            error "ngspice error in $folder: $line"
        }
    }
    return $text
}

# Reads "name = value" lines printed by a deck, each after an optional
# prefix. Every name asked for must be there once, with a number.
proc kit::values {text names {prefix {}}} {
    set found {}
    foreach name $names {
        set lines [regexp -all -inline -line -- "^\\s*$prefix$name\\s*=.*\$" $text]
        if {![llength $lines]} {
            error "no value for $name in ngspice output"
        }
        if {[llength $lines] > 1} {
            error "$name is printed [llength $lines] times in ngspice output"
        }
        regexp -- "=\\s*(.*?)\\s*\$" [lindex $lines 0] -> value
        if {![number $value]} {
            error "value of $name is not a number: '$value'"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Program start
# ----------------------------------------------------------------------------

# Parses the command line with parse and checks the kit; exits 2 on either
# failure. A --job run is done here with run {name scratch}, timed, and the
# program exits. Returns the options otherwise.
proc kit::start {label parse run arguments} {
    if {[catch {{*}$parse $arguments} options]} {
        puts stderr "$label: $options"
        exit 2
    }
    if {[catch {library} message]} {
        puts stderr "$label: $message"
        exit 2
    }
    set job [dict get $options job]
    if {$job ne ""} {
        set begin [clock milliseconds]
        if {[catch {{*}$run $job [dict get $options scratch]} message]} {
            puts stderr $message
            exit 1
        }
        puts [format "%-26s %6.1f s" $job [expr {([clock milliseconds] - $begin) / 1000.0}]]
        exit 0
    }
    return $options
}

# ----------------------------------------------------------------------------
# Job pool
# ----------------------------------------------------------------------------

namespace eval kit {
    variable running 0
    variable failed  {}
    variable output
    array set output {}
}

# Runs each {name command} of the list with at most limit at once. A child's
# output is printed when it ends; no new job starts after a failure. Returns
# the failed names and the count never started.
proc kit::pool {label limit jobs} {
    variable running 0
    variable failed {}
    if {![string is integer -strict $limit] || $limit < 1} {
        error "job limit must be a positive whole number, got '$limit'"
    }
    set queue $jobs
    while {1} {
        while {$running < $limit && [llength $queue] && ![llength $failed]} {
            set queue [lassign $queue job]
            lassign $job name command
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set kit::output($channel) ""
            fileevent $channel readable [list kit::collect $label $channel $name]
            incr running
        }
        if {!$running} {
            break
        }
        vwait ::kit::running
    }
    return [list $failed [llength $queue]]
}

proc kit::collect {label channel name} {
    variable running
    variable failed
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text [string trim $output($channel)]
    unset output($channel)
    if {$status} {
        lappend failed $name
        puts stderr "$label: $name failed: [expr {$text eq {} ? $message : $text}]"
    } elseif {$text ne ""} {
        puts $text
    }
    incr running -1
}

package provide dubtile::kit 1.0
