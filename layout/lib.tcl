# ============================================================================
# lib.tcl    drawing procs for the dubtile leaf cells
# ============================================================================

namespace eval dt {
    # Rule values (um)
    variable contact      0.17
    variable diff_enclose 0.06
    variable li_extend    0.08
    variable m1_enclose   0.03
    variable m1_extend    0.06
    variable via1_size    0.26
    variable via1_extend  0.03
    variable via2_size    0.28
    variable via2_m2_pad  0.37
    variable m3_pad       {0.33 0.80}
    variable gate_extend  0.13
    variable pad_size     0.33
    variable head_length  2.16
    variable res_delta    0.16
    variable checkpoint_halo 1260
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
    variable contact
    variable pad_size
    variable li_extend
    set half [expr {$contact / 2.0}]
    set pad  [expr {$pad_size / 2.0}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect locali [expr {$x - $half}] [expr {$y - $half - $li_extend}] \
                [expr {$x + $half}] [expr {$y + $half + $li_extend}]
}

# Via 1 with metal 1 extended along y and metal 2 along x
proc dt::via1 {x y} {
    variable via1_size
    variable via1_extend
    set half [expr {$via1_size / 2.0}]
    set wide [expr {$half + $via1_extend}]
    rect metal1 [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] [expr {$y + $wide}]
    rect metal2 [expr {$x - $wide}] [expr {$y - $half}] [expr {$x + $wide}] [expr {$y + $half}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via 2 with square metal 2 and a metal 3 landing long along y
proc dt::via2 {x y} {
    variable via2_size
    variable via2_m2_pad
    variable m3_pad
    set half [expr {$via2_size / 2.0}]
    set pad  [expr {$via2_m2_pad / 2.0}]
    lassign $m3_pad m3_width m3_height
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal3 [expr {$x - $m3_width / 2.0}] [expr {$y - $m3_height / 2.0}] \
                [expr {$x + $m3_width / 2.0}] [expr {$y + $m3_height / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Poly contact stacked up to metal 1
proc dt::poly_m1 {x y} {
    variable contact
    set half [expr {$contact / 2.0}]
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
# contacted strip of width strip before, between and after the gates.
# Returns the u centre of every strip, first to last.
proc dt::finger_row {orient fet diff cont u0 v0 w l nf strip} {
    variable contact
    variable diff_enclose
    variable li_extend
    variable gate_extend
    set length [expr {($nf + 1) * $strip + $nf * $l}]
    set v1 [expr {$v0 + $w}]
    row_rect $orient $diff $u0 $v0 [expr {$u0 + $length}] $v1

    # Gates.  Poly over diffusion becomes a standard-Vt device in Magic, so
    # the channel is painted again with the requested type.
    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$u0 + $strip + $i * ($strip + $l)}]
        set g1 [expr {$g0 + $l}]
        row_rect $orient poly $g0 [expr {$v0 - $gate_extend}] $g1 [expr {$v1 + $gate_extend}]
        row_rect $orient $fet $g0 $v0 $g1 $v1
    }

    # Contacted strips
    set centres {}
    set half [expr {$contact / 2.0}]
    set c0 [expr {$v0 + $diff_enclose}]
    set c1 [expr {$v1 - $diff_enclose}]
    for {set i 0} {$i <= $nf} {incr i} {
        set centre [expr {$u0 + $strip / 2.0 + $i * ($strip + $l)}]
        lappend centres $centre
        row_rect $orient $cont [expr {$centre - $half}] $c0 [expr {$centre + $half}] $c1
        row_rect $orient locali [expr {$centre - $half}] [expr {$c0 - $li_extend}] \
                                [expr {$centre + $half}] [expr {$c1 + $li_extend}]
    }
    return $centres
}

# Gate edges {g0 g1} along u of every finger in a finger_row
proc dt::finger_gates {u0 l nf strip} {
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$u0 + $strip + $i * ($strip + $l)}]
        lappend gates [list $g0 [expr {$g0 + $l}]]
    }
    return $gates
}

proc dt::finger_length {l nf strip} {
    return [expr {($nf + 1) * $strip + $nf * $l}]
}

# Substrate or well tap strip with contacts and local interconnect
proc dt::tap_strip {tap cont x0 y0 x1 y1} {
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
proc dt::outline {cell} {
    box values 0 0 0 0
    getcell $cell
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

# Size argument of a tiler: a whole number from low to high
proc dt::tiler_size {tiler value unit low high} {
    if {![string is integer -strict $value]} {
        error "$tiler: size \"$value\" is not a whole number of $unit"
    }
    if {$value < $low || $value > $high} {
        error "$tiler: size $value is outside $low to $high $unit"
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
        getcell $cell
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
