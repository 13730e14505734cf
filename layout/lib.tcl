# ============================================================================
# lib.tcl    drawing procs for the dubtile leaf cells
# ============================================================================

namespace eval dt {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Rule values (um)
    variable contact         0.17         ;# licon and mcon cut side
    variable diff_enclose    0.06         ;# diffusion past the cuts of a contact column
    variable li_extend       0.08         ;# li1 past a licon, at its ends
    variable m1_enclose      0.03         ;# metal 1 past an mcon, across
    variable m1_extend       0.06         ;# metal 1 past an mcon, along
    variable via1_size       0.26         ;# via 1 as Magic paints it
    variable via1_extend     0.03         ;# metal past a via 1, at its ends
    variable via2_size       0.28         ;# via 2 as Magic paints it
    variable via2_m2_pad     0.37         ;# metal 2 square under a via 2
    variable m3_pad          {0.33 0.80}  ;# metal 3 landing of a via 2, width and height for area
    variable gate_extend     0.13         ;# poly past diffusion
    variable pad_size        0.33         ;# poly pad of a poly contact
    variable head_length     2.16         ;# high-resistance poly head, body to end
    variable res_delta       0.16         ;# body length that extraction adds
    variable checkpoint_halo 1260         ;# DRC checkpoint margin, internal units

    # Derived values (um)
    variable contact_half    [expr {$contact / 2.0}]                 ;# 0.085
    variable m1_contact_side [expr {$contact / 2.0 + $m1_enclose}]   ;# 0.115, metal 1 across a contact
    variable m1_contact_end  [expr {$contact / 2.0 + $m1_extend}]    ;# 0.145, metal 1 along a contact
    variable via1_half       [expr {$via1_size / 2.0}]               ;# 0.13
    variable via1_reach      [expr {$via1_size / 2.0 + $via1_extend}] ;# 0.16, metal past a via 1 centre
    variable via2_m2_half    [expr {$via2_m2_pad / 2.0}]             ;# 0.185
    variable via2_m3_half    [expr {[lindex $m3_pad 0] / 2.0}]       ;# 0.165
}

# ----------------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------------

# Magic's internal grid at magscale 1 2 is 5 nm.  A coordinate off that
# grid would be rounded silently, so it is refused instead.
proc dt::um {value} {
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "dt::um: $value um is off the 5 nm grid"
    }
    return [format %.3fum $value]
}

proc dt::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc dt::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "floorplan: $message"
    }
}

proc dt::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "dt::rect: empty $layer rectangle ($x0 $y0 $x1 $y1)"
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A row of fingers is drawn in its own axes: u runs along the row and v
# along the gate width.  Orientation v puts u on x, h puts u on y.
proc dt::row_rect {orient layer u0 v0 u1 v1} {
    if {$orient eq "v"} {
        rect $layer $u0 $v0 $u1 $v1
    } else {
        rect $layer $v0 $u0 $v1 $u1
    }
}

# Grow a rectangle by across on its short side and along on its long side
proc dt::grow_rect {x0 y0 x1 y1 across along} {
    if {($x1 - $x0) >= ($y1 - $y0)} {
        return [list [expr {$x0 - $along}] [expr {$y0 - $across}] \
                     [expr {$x1 + $along}] [expr {$y1 + $across}]]
    }
    return [list [expr {$x0 - $across}] [expr {$y0 - $along}] \
                 [expr {$x1 + $across}] [expr {$y1 + $along}]]
}

# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

# Contact bar from local interconnect to metal 1
proc dt::mcon_bar {x0 y0 x1 y1} {
    variable m1_enclose
    variable m1_extend
    rect mcon $x0 $y0 $x1 $y1
    rect metal1 {*}[grow_rect $x0 $y0 $x1 $y1 $m1_enclose $m1_extend]
}

# Poly contact with its pad and local interconnect, centred on x y
proc dt::poly_contact {x y} {
    variable contact_half
    variable pad_size
    variable li_extend
    set half $contact_half
    set pad  [expr {$pad_size / 2.0}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect locali [expr {$x - $half}] [expr {$y - $half - $li_extend}] \
                [expr {$x + $half}] [expr {$y + $half + $li_extend}]
}

# Via 1 with metal 1 extended along y and metal 2 along x
proc dt::via1 {x y} {
    variable via1_half
    variable via1_reach
    set half $via1_half
    set wide $via1_reach
    rect metal1 [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] [expr {$y + $wide}]
    rect metal2 [expr {$x - $wide}] [expr {$y - $half}] [expr {$x + $wide}] [expr {$y + $half}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via 2 with square metal 2 and a metal 3 landing long along y
proc dt::via2 {x y} {
    variable via2_size
    variable via2_m2_half
    variable via2_m3_half
    variable m3_pad
    set half [expr {$via2_size / 2.0}]
    set pad  $via2_m2_half
    set m3_height [lindex $m3_pad 1]
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal3 [expr {$x - $via2_m3_half}] [expr {$y - $m3_height / 2.0}] \
                [expr {$x + $via2_m3_half}] [expr {$y + $m3_height / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Poly contact stacked up to metal 1
proc dt::poly_m1 {x y} {
    variable contact_half
    set half $contact_half
    poly_contact $x $y
    mcon_bar [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Poly contact stacked up to metal 2
proc dt::poly_stack {x y} {
    poly_m1 $x $y
    via1 $x $y
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Finger row: nf gates of length l over one diffusion of width w, with a
# contact column of width column before, between and after the gates.
# Returns the u centre of every column, first to last.
proc dt::finger_row {orient fet diff cont u0 v0 w l nf column} {
    variable contact_half
    variable diff_enclose
    variable li_extend
    variable gate_extend
    set length [expr {($nf + 1) * $column + $nf * $l}]
    set v1 [expr {$v0 + $w}]
    row_rect $orient $diff $u0 $v0 [expr {$u0 + $length}] $v1

    # Gates.  Poly over diffusion becomes a standard-Vt device in Magic, so
    # the channel is painted again with the requested type.
    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$u0 + $column + $i * ($column + $l)}]
        set g1 [expr {$g0 + $l}]
        row_rect $orient poly $g0 [expr {$v0 - $gate_extend}] $g1 [expr {$v1 + $gate_extend}]
        row_rect $orient $fet $g0 $v0 $g1 $v1
    }

    # Contact columns
    set centres {}
    set half $contact_half
    set c0 [expr {$v0 + $diff_enclose}]
    set c1 [expr {$v1 - $diff_enclose}]
    for {set i 0} {$i <= $nf} {incr i} {
        set centre [expr {$u0 + $column / 2.0 + $i * ($column + $l)}]
        lappend centres $centre
        row_rect $orient $cont [expr {$centre - $half}] $c0 [expr {$centre + $half}] $c1
        row_rect $orient locali [expr {$centre - $half}] [expr {$c0 - $li_extend}] \
                                [expr {$centre + $half}] [expr {$c1 + $li_extend}]
    }
    return $centres
}

# Gate edges {g0 g1} along u of every finger in a finger_row
proc dt::finger_gates {u0 l nf column} {
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$u0 + $column + $i * ($column + $l)}]
        lappend gates [list $g0 [expr {$g0 + $l}]]
    }
    return $gates
}

proc dt::finger_length {l nf column} {
    return [expr {($nf + 1) * $column + $nf * $l}]
}

# Substrate or well tap column with contacts and local interconnect
proc dt::tap_column {tap cont x0 y0 x1 y1} {
    variable contact
    variable li_extend
    set inset_x 0.15
    set inset_y [expr {(($y1 - $y0) - $contact) / 2.0}]
    rect $tap $x0 $y0 $x1 $y1
    set cx0 [expr {$x0 + $inset_x}]
    set cx1 [expr {$x1 - $inset_x}]
    set cy0 [expr {$y0 + $inset_y}]
    set cy1 [expr {$y1 - $inset_y}]
    rect $cont $cx0 $cy0 $cx1 $cy1
    rect locali [expr {$cx0 - $li_extend}] $cy0 [expr {$cx1 + $li_extend}] $cy1
    return [list $cx0 $cy0 $cx1 $cy1]
}

# High-resistance poly resistor along x: head, body, head.  Extraction
# adds res_delta to the drawn body, so l is the model length.
proc dt::poly_resistor {x0 y0 l w} {
    variable head_length
    variable res_delta
    set body [expr {$l - $res_delta}]
    set b0 [expr {$x0 + $head_length}]
    set b1 [expr {$b0 + $body}]
    set y1 [expr {$y0 + $w}]
    rect xpc $x0 $y0 $b0 $y1
    rect xhrpoly $b0 $y0 $b1 $y1
    rect xpc $b1 $y0 [expr {$b1 + $head_length}] $y1
    return [list $x0 $b0 $b1 [expr {$b1 + $head_length}]]
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

proc dt::pin {name layer index class use x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Pin rectangles of a leaf read from its .mag file, in internal units,
# as a dict of name -> {layer x0 y0 x1 y1} in label order
proc dt::mag_pins {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pins {}
    foreach {line layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set pins $name [list $layer $x0 $y0 $x1 $y1]
    }
    return $pins
}

# The same pins in um
proc dt::mag_pins_um {path} {
    set pins {}
    dict for {name pin} [mag_pins $path] {
        lassign $pin layer x0 y0 x1 y1
        dict set pins $name [list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * 0.005}}]]
    }
    return $pins
}

# Width and height in um of a cell that must start at its origin.  The
# cell is placed in the edit cell to read its box, then taken out again.
# getcell alone puts the corner of a cell's box on the box, which would
# hide an offset, so each check here places the cell by its own origin.
proc dt::outline {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0um 0um
    lassign [box values] x0 y0 x1 y1
    delete
    if {$x0 != 0 || $y0 != 0} {
        error "$cell starts at $x0 $y0, not at the origin"
    }
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
}

# A cell read back from its file keeps its old paint, labels and instances
# unless they are removed, so every script empties the edit cell first.
proc dt::clear {} {
    select top cell
    erase *
    erase labels
    select area
    delete
    select clear
    box values 0 0 0 0
}

# Save the edit cell to path with a fixed timestamp, so that reruns give
# the same bytes.  The file is written beside path and then renamed.  The
# DRC checkpoint keeps the area of whatever the cell held when it was
# loaded, so it is written again as the cell's own box grown by Magic's
# halo, which is what a cell drawn from nothing gets.
proc dt::save_fixed {cell path} {
    variable checkpoint_halo
    set folder [file dirname $path]
    set scratch [file join $folder .$cell.tmp]
    file delete -force $scratch.mag
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    box values 0 0 0 0
    save $scratch
    set handle [open $scratch.mag r]
    set text [read $handle]
    close $handle
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set halo $checkpoint_halo
    set area [format "rect %d %d %d %d" [expr {$x0 - $halo}] [expr {$y0 - $halo}] \
                  [expr {$x1 + $halo}] [expr {$y1 + $halo}]]
    regsub {<< checkpaint >>\n(rect [^\n]*\n)+} $text "<< checkpaint >>\n$area\n" text
    set handle [open $scratch.mag w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $scratch.mag $path
}

# Sizes that every tiler offers, passed by make in DT_SIZES: whole
# numbers, rising
proc dt::sizes {} {
    global env
    if {![info exists env(DT_SIZES)] || [string trim $env(DT_SIZES)] eq ""} {
        error "DT_SIZES is not set; make passes the tiler sizes (make sizes prints them)"
    }
    set previous 0
    foreach size $env(DT_SIZES) {
        if {![string is integer -strict $size] || $size <= $previous} {
            error "DT_SIZES \"$env(DT_SIZES)\" is not a rising list of whole numbers from 1"
        }
        set previous $size
    }
    return $env(DT_SIZES)
}

# Size argument of a tiler: one of the sizes in DT_SIZES
proc dt::tiler_size {tiler value unit} {
    set sizes [sizes]
    if {![string is integer -strict $value]} {
        error "$tiler: size \"$value\" is not a whole number of $unit"
    }
    if {[expr {int($value)}] ni $sizes} {
        error "$tiler: size $value is outside [lindex $sizes 0] to [lindex $sizes end] $unit"
    }
    return [expr {int($value)}]
}

# Place cells side by side from the origin, each abutting the last, with
# the same row flipped upside down on top of it, as the tiler strips show
# abutment.  Every cell must start at its origin and all must be equally
# high.  Returns the row height, the row width and the x of each cell, in
# internal units.
proc dt::flipped_rows {cells} {
    set x 0
    set height ""
    set origins {}
    foreach cell $cells {
        set x_um [expr {$x * 0.005}]
        box [um $x_um] 0um [um $x_um] 0um
        getcell $cell child 0 0 parent [um $x_um] 0um
        lassign [box values] bx0 by0 bx1 by1
        if {$bx0 != $x || $by0 != 0} {
            error "$cell does not start at its origin ($bx0 $by0 against $x 0)"
        }
        if {$height eq ""} {
            set height $by1
        } elseif {$by1 != $height} {
            error "$cell is [expr {$by1 * 0.005}] um high, the row is [expr {$height * 0.005}] um"
        }
        set y_um [expr {$height * 0.005}]
        box [um $x_um] [um $y_um] [um $x_um] [um $y_um]
        getcell $cell
        upsidedown
        lappend origins $x
        set x $bx1
    }
    return [list $height $x $origins]
}

# Write the edit cell as folder/NAME.mag and lines as folder/NAME.spice,
# each beside its target and then renamed.  When either fails, neither is
# left behind.
proc dt::save_views {name folder lines} {
    file mkdir $folder
    set spice  [file join $folder $name.spice]
    set layout [file join $folder $name.mag]
    if {[catch {
        set handle [open $spice.tmp w]
        puts $handle [join $lines \n]
        close $handle
        box values 0 0 0 0
        save_fixed $name $layout
        file rename -force $spice.tmp $spice
    } message]} {
        file delete -force $spice.tmp $layout
        error "writing $name failed: $message"
    }
}

# ----------------------------------------------------------------------------
# Tiler strips
# ----------------------------------------------------------------------------

# Strip of every size of a tiler, as the abutment test of its cells.  The
# cells dt_TILER_SIZE are read from build/TILERs for each size in DT_SIZES.
# A row strip has the sizes side by side with the same row flipped on top;
# a stack strip has them stacked, every other row flipped, with the stack
# mirrored above.  Rows are A (the sizes rising) and B (the copy), and each
# port gets the pin ROWSIZE_PORT, except the shared ports, one net for the
# whole strip, and the paired ones, which join the two rows of a stack that
# face each other (VDD1 for its first two rows).  Options:
#   -arrange row|stack   -shared PORTS   -paired PORTS
#   -ports PROC   ports of a size in schematic order (checked on each cell)
#   -seam PROC    called with the y of each seam where two stack rows meet
#                 on VSS and the sizes below and above, in internal units
proc dt::tiler_strip {tiler args} {
    variable root
    set options [dict merge {-arrange row -shared VSS -paired {} -seam "" -ports ""} $args]
    foreach key {arrange shared paired seam ports} {
        set $key [dict get $options -$key]
    }
    if {[dict size $options] != 5 || $arrange ni {row stack} || $ports eq ""} {
        error "tiler_strip: bad options {$args}"
    }
    set name   dt_${tiler}_N_strip
    set source [file join $root build ${tiler}s]
    set folder [file join $root build strips]
    set script [file join layout tilers $name.tcl]
    set sizes  [sizes]

    # Cells and their pins
    set pins {}
    foreach size $sizes {
        set path [file join $source dt_${tiler}_$size.mag]
        if {![file isfile $path]} {
            error "$path is missing, build it with make ${tiler}s first"
        }
        set cell_pins [mag_pins $path]
        set expected [{*}$ports $size]
        if {[dict keys $cell_pins] ne $expected} {
            error "$path has pins {[dict keys $cell_pins]}, expected {$expected}"
        }
        dict set pins $size $cell_pins
    }

    # Placement
    cd $root
    addpath mag
    addpath $source
    load $name -silent
    clear
    property generator $script
    set places {}
    if {$arrange eq "row"} {
        lassign [flipped_rows [lmap size $sizes {string cat dt_${tiler}_$size}]] height width origins
        foreach size $sizes x $origins {
            lappend places [list A $size $x 0 0] [list B $size $x $height 1]
        }
    } else {
        set height ""
        set row 0
        foreach {half size} [concat {*}[lmap size $sizes {list A $size}] {*}[lmap size [lreverse $sizes] {list B $size}]] {
            set y [expr {$height eq "" ? 0 : $row * $height}]
            box [um 0] [um [expr {$y * 0.005}]] [um 0] [um [expr {$y * 0.005}]]
            getcell dt_${tiler}_$size child 0 0 parent 0um [um [expr {$y * 0.005}]]
            lassign [box values] bx0 by0 bx1 by1
            if {$bx0 != 0 || $by0 != $y} {
                error "dt_${tiler}_$size does not start at its origin ($bx0 $by0 against 0 $y)"
            }
            if {$height eq ""} {
                set height $by1
            } elseif {$by1 - $by0 != $height} {
                error "dt_${tiler}_$size is [expr {($by1 - $by0) * 0.005}] um high, the rows are [expr {$height * 0.005}] um"
            }
            identify $half$size
            if {$row % 2} {
                upsidedown
            }
            lappend places [list $half $size 0 $y [expr {$row % 2}]]
            incr row
        }
        if {$seam ne ""} {
            for {set row 2} {$row < [llength $places]} {incr row 2} {
                {*}$seam [expr {$row * $height}] [lindex $places $row-1 1] [lindex $places $row 1]
            }
        }
        select top cell
        set width [lindex [box values] 2]
        select clear
    }

    # Pins, a flipped cell's mirrored about the middle of its row.  The
    # shared ports are drawn last, so that they close the port list.
    set index 0
    set names {}
    set instances {}
    set shared_pins {}
    foreach place $places {
        lassign $place half size x y flipped
        set row [expr {$y / $height}]
        set nets {}
        dict for {port pin} [dict get $pins $size] {
            lassign $pin layer x0 y0 x1 y1
            if {$flipped} {
                lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
            }
            set box [lmap value [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]] \
                         {expr {$value * 0.005}}]
            if {$port in $shared} {
                lappend nets $port
                set first [expr {$port ni [lmap entry $shared_pins {lindex $entry 0}]}]
                set last  [expr {$place eq [lindex $places end]}]
                if {($arrange eq "row" && $first) || ($arrange eq "stack" && ($row % 2 == 0 || $last))} {
                    lappend shared_pins [list $port $layer $box]
                }
            } elseif {$port in $paired} {
                set net $port[expr {$row / 2 + 1}]
                lappend nets $net
                if {$row % 2 == 0} {
                    pin $net $layer [incr index] inout [expr {$port eq "VDD" ? "power" : "signal"}] {*}$box
                    lappend names $net
                }
            } else {
                set net $half${size}_$port
                lappend nets $net
                pin $net $layer [incr index] [expr {[string match OUT* $port] ? "output" : "input"}] signal {*}$box
                lappend names $net
            }
        }
        lappend instances "X$half$size [join $nets] dt_${tiler}_$size"
    }
    foreach port $shared {
        set port_index [incr index]
        lappend names $port
        foreach entry $shared_pins {
            lassign $entry net layer box
            if {$net eq $port} {
                rect $layer {*}$box
                pin $port $layer $port_index inout [expr {$port eq "VSS" ? "ground" : "signal"}] {*}$box
            }
        }
    }

    # Views
    set rows [expr {$arrange eq "row" ? 2 : [llength $places]}]
    set how  [expr {$arrange eq "row" ? "side by side with the row flipped on top" : "stacked with the stack mirrored on top"}]
    set lines [list "* $name.spice    generated by $script" \
                    "* dt_${tiler}_[lindex $sizes 0] to dt_${tiler}_[lindex $sizes end], $how" \
                    "" ".subckt $name [join $names]" {*}$instances ".ends $name"]
    save_views $name $folder $lines
    return [format "%s: %d cells, %.3f x %.3f um" $name [llength $places] [expr {$width * 0.005}] \
                [expr {$rows * $height * 0.005}]]
}
