# ============================================================================
# dt_line_N_strip.tcl    dt_line_1 to dt_line_16 stacked, flipped copy above
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here line_tiler.tcl]
set root [file dirname $here]
set lines_folder [file join $root build lines]
set folder [file join $root build strips]
set name dt_line_N_strip

# The lines are stacked, not placed side by side: the tracks that join
# stages would join the dummy output of one line to the input of the next.
# Rows alternate in flip so that neighbours share VDD or VSS, and the copy
# above mirrors the stack, so row 16 + j is row 15 - j upside down.
set order {}
for {set row 0} {$row < 2 * $dt::line_max} {incr row} {
    if {$row < $dt::line_max} {
        lappend order [list L [expr {$row + 1}]]
    } else {
        lappend order [list U [expr {2 * $dt::line_max - $row}]]
    }
}

# ----------------------------------------------------------------------------
# Lines and their pins (internal units of 5 nm)
# ----------------------------------------------------------------------------

if {[catch {
    set leaf_pins [dt::line_leaf_pins $root]
    for {set stages 1} {$stages <= $dt::line_max} {incr stages} {
        set path [file join $lines_folder dt_line_$stages.mag]
        if {![file isfile $path]} {
            error "$name: $path is missing, build it with layout/dt_line_N.tcl first"
        }
        set pins($stages) [dt::mag_pins $path]
        foreach port [dt::line_ports $stages] {
            if {![dict exists $pins($stages) $port]} {
                error "$name: $path has no pin $port"
            }
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
set height [lindex [dict get $leaf_pins VDD] 4]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

cd $root
addpath mag
addpath $lines_folder
load $name -silent
dt::clear
property generator layout/dt_line_N_strip.tcl

set row 0
foreach entry $order {
    lassign $entry half stages
    set y [dt::um [dt::line_units [expr {$row * $height}]]]
    box values 0um $y 0um $y
    getcell dt_line_$stages
    identify $half$stages
    if {$row % 2} {
        upsidedown
    }
    incr row
}

# ----------------------------------------------------------------------------
# VSS seams
# ----------------------------------------------------------------------------

# The VSS tap of dt_mcml stops 0.13 um inside its lower edge, so two rows
# abutted on VSS leave 0.26 um between taps against the 0.27 um spacing
# rule (difftap.3).  The gap is filled with tap over every stage that both
# rows hold, which joins the two taps into one.
set handle [open [file join $root mag dt_mcml.mag] r]
set leaf_text [read $handle]
close $handle
if {![regexp {<< psubdiff >>\n((?:rect [^\n]*\n)+)} $leaf_text -> block]} {
    puts stderr "$name: mag/dt_mcml.mag has no VSS tap (psubdiff)"
    exit 1
}
set corners [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $block]
set tap_x0 [tcl::mathfunc::min {*}[lmap {- x0 y0 x1 y1} $corners {set x0}]]
set tap_y0 [tcl::mathfunc::min {*}[lmap {- x0 y0 x1 y1} $corners {set y0}]]
set tap_x1 [tcl::mathfunc::max {*}[lmap {- x0 y0 x1 y1} $corners {set x1}]]
set pitch [lindex [dict get $leaf_pins OUTP] 3]
for {set row 2} {$row < [llength $order]} {incr row 2} {
    set below [lindex $order $row-1 1]
    set above [lindex $order $row 1]
    set seam [expr {$row * $height}]
    for {set k 0} {$k <= min($below, $above)} {incr k} {
        dt::rect psubdiff [dt::line_units [expr {$k * $pitch + $tap_x0}]] \
            [dt::line_units [expr {$seam - $tap_y0}]] \
            [dt::line_units [expr {$k * $pitch + $tap_x1}]] \
            [dt::line_units [expr {$seam + $tap_y0}]]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# A pin of a flipped row is mirrored about the middle of its row
proc row_pin {name layer x0 y0 x1 y1 index class use row} {
    global height
    if {$row % 2} {
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
    }
    set base [expr {$row * $height}]
    dt::pin $name $layer $index $class $use [dt::line_units $x0] [dt::line_units [expr {$base + $y0}]] \
        [dt::line_units $x1] [dt::line_units [expr {$base + $y1}]]
}

# Rows 2p and 2p + 1 share an n-well and a VDD rail.  The VSS rails meet
# only through the substrate, which LVS does not accept as a join, so each
# rail carries a VSS pin.
set index 0
set ports {}
set row 0
foreach entry $order {
    lassign $entry half stages
    foreach {port class use} {INP input signal INN input signal VBP input signal VCTRL input signal} {
        row_pin $half${stages}_$port {*}[dict get $pins($stages) $port] [incr index] $class $use $row
        lappend ports $half${stages}_$port
    }
    if {$row % 2 == 0} {
        set vdd VDD[expr {$row / 2 + 1}]
        row_pin $vdd {*}[dict get $pins($stages) VDD] [incr index] inout power $row
        lappend ports $vdd
        if {$row == 0} {
            set vss_index [incr index]
        }
        row_pin VSS {*}[dict get $pins($stages) VSS] $vss_index inout ground $row
    }
    incr row
}

# The top row is flipped, so its own VSS rail is the top edge of the strip
lassign [lindex $order end] half stages
row_pin VSS {*}[dict get $pins($stages) VSS] $vss_index inout ground [expr {$row - 1}]
lappend ports VSS

box values 0 0 0 0
file mkdir $folder
dt::save_fixed $name [file join $folder $name.mag]

# ----------------------------------------------------------------------------
# Schematic for LVS
# ----------------------------------------------------------------------------

set text [list "* $name.spice    generated by layout/dt_line_N_strip.tcl" \
               "* dt_line_1 to dt_line_16 stacked, with a flipped copy of the stack above" \
               ".include [file join $root netlist dt_mcml.spice]" ""]
for {set stages 1} {$stages <= $dt::line_max} {incr stages} {
    set text [concat $text [dt::line_subckt $stages] [list ""]]
}
lappend text ".subckt $name [join $ports]"
set row 0
foreach entry $order {
    lassign $entry half stages
    set nets [list ${half}${stages}_INP ${half}${stages}_INN]
    for {set k 1} {$k <= $stages} {incr k} {
        lappend nets ${half}${stages}_OUTP$k ${half}${stages}_OUTN$k
    }
    lappend nets ${half}${stages}_VBP ${half}${stages}_VCTRL VDD[expr {$row / 2 + 1}] VSS
    lappend text "X$half$stages [join $nets] dt_line_$stages"
    incr row
}
lappend text ".ends $name"
set handle [open [file join $folder $name.spice].tmp w]
puts $handle [join $text \n]
close $handle
file rename -force [file join $folder $name.spice].tmp [file join $folder $name.spice]

puts [format "%s: %d lines, %.3f x %.3f um" $name [llength $order] \
          [dt::line_units [expr {17 * [lindex [dict get $leaf_pins OUTP] 3]}]] \
          [dt::line_units [expr {[llength $order] * $height}]]]
quit -noprompt
