# ============================================================================
# line_tiler.tcl    delay-line tiler, dt_line_N of abutted dt_mcml
# ============================================================================

namespace eval dt {
    variable line_here [file dirname [file normalize [info script]]]
    variable line_leaf dt_mcml
}
source [file join $dt::line_here .. lib.tcl]

# ----------------------------------------------------------------------------
# Leaf
# ----------------------------------------------------------------------------

# Pins of the stage in internal units (5 nm).  The signal tracks must run
# straight across the cell, or abutted stages would not join.
proc dt::line_leaf_pins {root} {
    variable line_leaf
    set path [file join $root mag $line_leaf.mag]
    if {![file isfile $path]} {
        error "line: leaf $path is missing, build it with layout/leaves/$line_leaf.tcl first"
    }
    set pins [dt::mag_pins $path]
    foreach name {INP INN OUTP OUTN VBP VCTRL VDD VSS} {
        if {![dict exists $pins $name]} {
            error "line: $path has no pin $name"
        }
    }
    foreach {input output} {INP OUTP INN OUTN} {
        lassign [dict get $pins $input] in_layer in_x0 in_y0
        lassign [dict get $pins $output] out_layer out_x0 out_y0 out_x1
        if {$in_layer ne $out_layer || $in_y0 != $out_y0 || $in_x0 != 0 || $out_x1 <= 0} {
            error "line: $path does not carry $input and $output on one track from edge to edge"
        }
    }
    return $pins
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc dt::line_count {value} {
    return [tiler_size line $value stages]
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

proc dt::line_ports {stages} {
    set ports {INP INN}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend ports OUTP$k OUTN$k
    }
    return [concat $ports {VBP VCTRL VDD VSS}]
}

# Stage k drives stage k+1.  The extra stage XD loads stage N as stage N+1
# would, and its own outputs go nowhere.
proc dt::line_subckt {stages} {
    variable line_leaf
    set name dt_line_$stages
    set lines [list ".subckt $name [join [line_ports $stages]]" \
                    "* $stages stages and the dummy stage XD, which loads stage $stages"]
    set previous {INP INN}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend lines "X$k [join $previous] OUTP$k OUTN$k VBP VCTRL VDD VSS $line_leaf"
        set previous [list OUTP$k OUTN$k]
    }
    lappend lines "XD [join $previous] DUMMYP DUMMYN VBP VCTRL VDD VSS $line_leaf"
    lappend lines ".ends $name"
    return $lines
}

# ----------------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------------

proc dt::line_units {value} {
    return [format %.3f [expr {$value * 0.005}]]
}

# Draws dt_line_N and writes its .mag and .spice into folder (default
# build/lines).  Every argument is checked before anything is drawn.
proc dt::line {stages {folder ""}} {
    variable line_here
    variable line_leaf
    set root $dt::root
    if {$folder eq ""} {
        set folder [file join $root build lines]
    }
    set stages [line_count $stages]
    set pins   [line_leaf_pins $root]
    set name   dt_line_$stages
    set pitch  [lindex [dict get $pins OUTP] 3]

    # Stages and dummy
    cd $root
    addpath mag
    load $name -silent
    dt::clear
    property generator layout/tilers/line_tiler.tcl
    for {set k 1} {$k <= $stages + 1} {incr k} {
        set x [dt::um [line_units [expr {($k - 1) * $pitch}]]]
        box values $x 0um $x 0um
        getcell $line_leaf
        identify [expr {$k > $stages ? "XD" : "X$k"}]
    }

    # Pins, the outputs where each stage meets the next
    set index 0
    foreach port {INP INN} {
        lassign [dict get $pins $port] layer x0 y0 x1 y1
        dt::pin $port $layer [incr index] input signal \
            [line_units $x0] [line_units $y0] [line_units $x1] [line_units $y1]
    }
    for {set k 1} {$k <= $stages} {incr k} {
        foreach {port leaf_port} [list OUTP$k OUTP OUTN$k OUTN] {
            lassign [dict get $pins $leaf_port] layer x0 y0 x1 y1
            set edge [expr {$k * $pitch}]
            dt::pin $port $layer [incr index] output signal [line_units [expr {$edge - ($x1 - $x0)}]] \
                [line_units $y0] [line_units [expr {$edge + ($x1 - $x0)}]] [line_units $y1]
        }
    }
    foreach {port class use} {VBP input signal VCTRL input signal VDD inout power VSS inout ground} {
        lassign [dict get $pins $port] layer x0 y0 x1 y1
        dt::pin $port $layer [incr index] $class $use \
            [line_units $x0] [line_units $y0] [line_units $x1] [line_units $y1]
    }

    # Write
    set lines [list "* $name.spice    generated by layout/tilers/line_tiler.tcl" \
                    "* $stages abutted dt_mcml stages and one dummy stage" \
                    ".include [file join $root netlist $line_leaf.spice]" ""]
    set lines [concat $lines [line_subckt $stages]]
    if {[catch {dt::save_views $name $folder $lines} message]} {
        error "line: $message"
    }

    lassign [dict get $pins VDD] layer x0 y0 x1 height
    return [format "%s: %d stages and a dummy, %.3f x %.3f um" $name $stages \
                [line_units [expr {($stages + 1) * $pitch}]] [line_units $height]]
}
