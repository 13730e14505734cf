# ============================================================================
# combiner_tiler.tcl    combiner tiler, dt_combiner_N of ringed pairs
# ============================================================================

namespace eval dt {
    variable combiner_here [file dirname [file normalize [info script]]]
    variable combiner_leaf dt_pair_ring
}
source [file join $dt::combiner_here .. lib.tcl]

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

namespace eval dt {
    # Via 2 columns on each route, in the leaf's own x.  They sit between
    # the via 1 cuts of the pair's drain and tail bars, so that no via 2
    # lands on a via 1.  TAIL runs down to the bottom edge, the others up.
    #       net    via 2 x
    variable combiner_routes {
            DC     {0.60 1.20}
            TAIL   {2.00 2.60}
            C      {3.70}
            DCB    {4.75 5.35}
            CB     {6.05}
    }

    # The CB pin leaves the ring at its bottom, so a metal 2 jog at this
    # height carries it right to its own column before it turns up.
    variable combiner_cb_jog  0.90
    variable combiner_c_via   7.40

    # Output buses on metal 4 over the pairs, bottom and top in um
    variable combiner_buses {
            OUTN   {4.20 5.80}
            OUTP   {6.20 7.80}
    }

    # Every wire stops this far inside the cell edge, so that a neighbour
    # or a flipped copy abutted to it keeps metal 3 and metal 4 spacing.
    variable combiner_edge      0.15
    variable combiner_pin_depth 0.32
    variable combiner_m3_land   0.80
    variable combiner_via3      0.32
    variable combiner_via3_gap  0.08
    variable combiner_m4_pin    0.85
}

# ----------------------------------------------------------------------------
# Arguments and leaf
# ----------------------------------------------------------------------------

proc dt::combiner_size {size} {
    return [tiler_size combiner $size pairs]
}

# Drains of pair n go straight to OUTP and OUTN on odd n and crossed on
# even n, so that successive pulses alternate in sign.
proc dt::combiner_crossed {pair} {
    return [expr {$pair % 2 == 0}]
}

# Pins of the ringed pair in um, checked for the layers the routes expect
proc dt::combiner_leaf_pins {root} {
    variable combiner_leaf
    set path [file join $root mag $combiner_leaf.mag]
    if {![file isfile $path]} {
        error "combiner: leaf $path is missing, build it with layout/tilers/$combiner_leaf.tcl first"
    }
    set pins [mag_pins_um $path]
    foreach {name layer} {DC metal2 DCB metal2 C metal2 CB metal2 TAIL metal2 VSS metal1} {
        if {![dict exists $pins $name] || [lindex [dict get $pins $name] 0] ne $layer} {
            error "combiner: $path has no $name pin on $layer"
        }
    }
    return $pins
}

# Port list of dt_combiner_SIZE in pin order
proc dt::combiner_ports {size} {
    set ports {OUTP OUTN}
    foreach prefix {C CB TAIL} {
        for {set pair 1} {$pair <= $size} {incr pair} {
            lappend ports $prefix$pair
        }
    }
    lappend ports VSS
    return $ports
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Via 3 cuts in columns and rows over the rectangle, each with its own
# metal 3 and metal 4 cover
proc dt::via3_array {x0 y0 x1 y1} {
    variable combiner_via3
    variable combiner_via3_gap
    set pitch [expr {$combiner_via3 + $combiner_via3_gap}]
    set columns [expr {int(floor(($x1 - $x0 + $combiner_via3_gap) / $pitch + 1e-9))}]
    set rows    [expr {int(floor(($y1 - $y0 + $combiner_via3_gap) / $pitch + 1e-9))}]
    if {$columns < 1 || $rows < 1} {
        error "combiner: no room for via 3 in ($x0 $y0 $x1 $y1)"
    }
    set cx0 [snap [expr {($x0 + $x1 - $columns * $pitch + $combiner_via3_gap) / 2}]]
    set cy0 [snap [expr {($y0 + $y1 - $rows * $pitch + $combiner_via3_gap) / 2}]]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set vx [expr {$cx0 + $column * $pitch}]
            set vy [expr {$cy0 + $row * $pitch}]
            rect via3 $vx $vy [expr {$vx + $combiner_via3}] [expr {$vy + $combiner_via3}]
        }
    }
    return [expr {$columns * $rows}]
}

# ----------------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------------

# Draws dt_combiner_SIZE, SIZE ringed pairs abutted in a row, and writes
# its .mag and .spice into folder (default build/combiners).  Every
# argument and the leaf are checked before anything is drawn or written.
proc dt::combiner {size {folder ""}} {
    variable combiner_here
    variable combiner_leaf
    variable combiner_routes
    variable combiner_cb_jog
    variable combiner_c_via
    variable combiner_buses
    variable combiner_edge
    variable combiner_pin_depth
    variable combiner_m3_land
    variable combiner_m4_pin
    set root $dt::root
    if {$folder eq ""} {
        set folder [file join $root build combiners]
    }
    set folder [file normalize $folder]
    set size [combiner_size $size]
    set name dt_combiner_$size
    set pins [combiner_leaf_pins $root]

    # Leaf outline
    cd $root
    addpath mag
    load $name -silent
    dt::clear
    if {[catch {outline $combiner_leaf} size_um]} {
        error "combiner: $size_um"
    }
    lassign $size_um pitch height
    set width  [expr {$size * $pitch}]
    set top    [expr {$height - $combiner_edge}]

    # Pin heights of the leaf; the routes depend on them
    foreach net {DC DCB TAIL} {
        lassign [dict get $pins $net] - - y0 - y1
        dict set level $net [snap [expr {($y0 + $y1) / 2}]]
    }
    lassign [dict get $pins C] - - - - c_y1
    lassign [dict get $pins CB] - cb_x0 cb_y0
    require {$c_y1 > $combiner_c_via + 0.2 && $c_y1 <= $height} "C pin of $combiner_leaf does not lie above its via 2 row"
    require {$cb_y0 >= 0 && $cb_y0 < $combiner_cb_jog - 0.2} "CB pin of $combiner_leaf does not lie below its jog"
    dict set level C $combiner_c_via
    dict set level CB $combiner_cb_jog

    property generator layout/tilers/combiner_tiler.tcl

    # Pairs
    for {set pair 1} {$pair <= $size} {incr pair} {
        set x [expr {($pair - 1) * $pitch}]
        box [um $x] 0um [um $x] 0um
        getcell $combiner_leaf
    }

    # Routes: via 2 stacks on the leaf's metal 2, then metal 3 columns.
    # Each column runs up to its bus (DC, DCB) or to the top edge (C, CB),
    # or down to the bottom edge (TAIL).
    set half_land [expr {$combiner_m3_land / 2}]
    set via3_count 0
    for {set pair 1} {$pair <= $size} {incr pair} {
        set x [expr {($pair - 1) * $pitch}]
        set crossed [combiner_crossed $pair]
        foreach {net columns} $combiner_routes {
            set y [dict get $level $net]
            set first [expr {$x + [lindex $columns 0]}]
            set last  [expr {$x + [lindex $columns end]}]
            if {$net eq "CB"} {
                rect metal2 [expr {$x + $cb_x0}] [expr {$y - $dt::via1_reach}] [expr {$last + $dt::via2_m2_half}] [expr {$y + $dt::via1_reach}]
            }
            foreach column $columns {
                via2 [expr {$x + $column}] $y
            }
            set m3x0 [expr {$first - $dt::via2_m3_half}]
            set m3x1 [expr {$last + $dt::via2_m3_half}]
            switch $net {
                DC - DCB {
                    set bus [expr {($net eq "DC") == !$crossed ? "OUTP" : "OUTN"}]
                    lassign [dict get $combiner_buses $bus] bus0 bus1
                    rect metal3 $m3x0 [expr {$y - $half_land}] $m3x1 $bus1
                    incr via3_count [via3_array $m3x0 [expr {max($bus0, $y - $half_land)}] $m3x1 $bus1]
                    dict set wiring $pair $net $bus
                }
                C - CB {
                    rect metal3 $m3x0 [expr {$y - $half_land}] $m3x1 $top
                    dict set route_pins $pair $net [list $m3x0 [expr {$top - $combiner_pin_depth}] $m3x1 $top]
                }
                TAIL {
                    rect metal3 $m3x0 $combiner_edge $m3x1 [expr {$y + $half_land}]
                    dict set route_pins $pair $net [list $m3x0 $combiner_edge $m3x1 [expr {$combiner_edge + $combiner_pin_depth}]]
                }
            }
        }
    }

    # Buses over the pairs
    dict for {bus span} $combiner_buses {
        lassign $span y0 y1
        rect metal4 $combiner_edge $y0 [expr {$width - $combiner_edge}] $y1
    }

    # Pins
    set index 0
    dict for {bus span} $combiner_buses {
        lassign $span y0 y1
        dict set bus_pins $bus [list $combiner_edge $y0 [expr {$combiner_edge + $combiner_m4_pin}] $y1]
    }
    foreach port [combiner_ports $size] {
        if {$port in {OUTP OUTN}} {
            pin $port metal4 [incr index] output signal {*}[dict get $bus_pins $port]
        } elseif {$port eq "VSS"} {
            lassign [dict get $pins VSS] - x0 y0 x1 y1
            rect metal1 $x0 $y0 $x1 $y1
            pin VSS metal1 [incr index] inout ground $x0 $y0 $x1 $y1
        } else {
            regexp {^([A-Z]+)(\d+)$} $port -> net pair
            set class [expr {$net eq "TAIL" ? "inout" : "input"}]
            pin $port metal3 [incr index] $class signal {*}[dict get $route_pins $pair $net]
        }
    }

    # Schematic, ports in pin order
    set lines [list \
        "* $name: $size ringed pairs, drains crossed on even pairs" \
        "* generator  layout/tilers/combiner_tiler.tcl" \
        "" \
        ".subckt $name [join [combiner_ports $size]]"]
    for {set pair 1} {$pair <= $size} {incr pair} {
        set dc  [dict get $wiring $pair DC]
        set dcb [dict get $wiring $pair DCB]
        lappend lines "Xpair$pair $dc $dcb C$pair CB$pair TAIL$pair VSS $combiner_leaf"
    }
    lappend lines ".ends $name"

    # Write
    if {[catch {dt::save_views $name $folder $lines} message]} {
        error "combiner: $message"
    }

    return [format "%s: %d pairs, %d via 3 cuts, outer %.3f x %.3f um, area %.2f um2" \
                $name $size $via3_count $width $height [expr {$width * $height}]]
}
