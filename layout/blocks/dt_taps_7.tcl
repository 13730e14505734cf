# ============================================================================
# dt_taps_7.tcl    seven pairs with their tail mirrors, writes build/blocks
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. tilers combiner_tiler.tcl]
set root   $dt::root
set block  dt_taps_7
set pairs  7
set folder [file join $root build blocks]

# Output units of the tail mirror of each pair, pair 1 first
set tails {16 16 16 16 16 16 16}

# Routing channel under each mirror (um).  The OUT run lies above the IN
# run, because it crosses the IN drop on its way to the tail column.
set channel    2.88
set out_drop   0.80
set in_drop    2.00
set out_width  0.80
set in_width   0.48
set pin_width  0.60

# Magic goes on after a failed script, so errors leave with status 1
proc fail {message} {
    puts stderr "dt_taps_7: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cells and their pins
# ----------------------------------------------------------------------------

proc cell_pins {path expected} {
    if {![file isfile $path]} {
        fail "$path is missing, build it with make first"
    }
    set pins [dt::mag_pins_um $path]
    if {[dict keys $pins] ne $expected} {
        fail "$path has pins {[dict keys $pins]}, expected {$expected}"
    }
    return $pins
}

if {[llength $tails] != $pairs} {
    fail "[llength $tails] tails listed for $pairs pairs"
}
set combiner dt_combiner_$pairs
set combiner_pins [cell_pins [file join $root build combiners $combiner.mag] [dt::combiner_ports $pairs]]
if {[catch {dt::sizes} sizes]} {
    fail $sizes
}
foreach size $tails {
    if {![string is integer -strict $size] || $size ni $sizes} {
        fail "tail size \"$size\" is not one of the mirror tiler's sizes ($sizes)"
    }
    dict set mirror_pins $size [cell_pins [file join $root build mirrors dt_mirror_$size.mag] {OUT IN VSS}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

cd $root
addpath [file join $root mag]
addpath [file join $root build mirrors]
addpath [file join $root build combiners]
load $block -silent
dt::clear
property generator layout/blocks/dt_taps_7.tcl

proc outline {cell} {
    if {[catch {dt::outline $cell} size_um]} {
        fail $size_um
    }
    return $size_um
}

# Mirrors stack from the bottom, pair 7's lowest, each over its channel.
# The combiner sits on the top mirror, ring to ring.
set width 0
set y 0
for {set pair $pairs} {$pair >= 1} {incr pair -1} {
    set cell dt_mirror_[lindex $tails [expr {$pair - 1}]]
    lassign [outline $cell] cell_w cell_h
    set y [expr {$y + $channel}]
    dict set mirror_at $pair [list $cell $y $cell_h $cell_w]
    set y [expr {$y + $cell_h}]
    set width [expr {max($width, $cell_w)}]
}
lassign [outline $combiner] combiner_w combiner_h
set combiner_y $y
set height [expr {$y + $combiner_h}]
set width  [expr {max($width, $combiner_w)}]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

box 0um [dt::um $combiner_y] 0um [dt::um $combiner_y]
getcell $combiner
dict for {pair place} $mirror_at {
    lassign $place cell y
    box 0um [dt::um $y] 0um [dt::um $y]
    getcell $cell
}

# ----------------------------------------------------------------------------
# Tail routes
# ----------------------------------------------------------------------------

# Each tail leaves its mirror on metal 2, turns onto a metal 3 run in the
# channel below and climbs to the combiner on a metal 4 column over the
# mirrors above.  The column lands on the combiner's TAIL pin with via 3.
set half_out [expr {$out_width / 2}]
set half_in  [expr {$in_width / 2}]
set via3_count 0
for {set pair 1} {$pair <= $pairs} {incr pair} {
    lassign [dict get $mirror_at $pair] cell mirror_y
    set pins [dict get $mirror_pins [lindex $tails [expr {$pair - 1}]]]
    lassign [dict get $combiner_pins TAIL$pair] - tx0 ty0 tx1 ty1
    set tail_y0 [expr {$combiner_y + $ty0}]
    set run_y   [expr {$mirror_y - $out_drop}]
    set in_y    [expr {$mirror_y - $in_drop}]

    # OUT drop and run
    lassign [dict get $pins OUT] - ox0 - ox1 -
    set out_x [dt::snap [expr {($ox0 + $ox1) / 2}]]
    dt::rect metal2 $ox0 [expr {$run_y - $dt::via2_m2_half}] $ox1 $mirror_y
    dt::via2 $out_x $run_y
    dt::rect metal3 $tx0 [expr {$run_y - $half_out}] [expr {$out_x + $dt::via2_m3_half}] [expr {$run_y + $half_out}]

    # Column up to the combiner
    dt::rect metal4 $tx0 [expr {$run_y - $half_out}] $tx1 [expr {$tail_y0 + 0.80}]
    incr via3_count [dt::via3_array $tx0 [expr {$run_y - $half_out}] $tx1 [expr {$run_y + $half_out}]]
    dt::rect metal3 $tx0 $tail_y0 $tx1 [expr {$tail_y0 + 0.80}]
    incr via3_count [dt::via3_array $tx0 $tail_y0 $tx1 [expr {$tail_y0 + 0.80}]]

    # IN drop and run to the left edge
    lassign [dict get $pins IN] - ix0 - ix1 -
    set in_x [dt::snap [expr {($ix0 + $ix1) / 2}]]
    dt::rect metal2 $ix0 [expr {$in_y - $dt::via2_m2_half}] $ix1 $mirror_y
    dt::via2 $in_x $in_y
    dt::rect metal3 0 [expr {$in_y - $half_in}] [expr {$in_x + $dt::via2_m3_half}] [expr {$in_y + $half_in}]
    dict set input_pins $pair [list 0 [expr {$in_y - $half_in}] $pin_width [expr {$in_y + $half_in}]]
}

# ----------------------------------------------------------------------------
# Ground straps
# ----------------------------------------------------------------------------

# Metal 1 joins each mirror ring to the ring below, across the channel, at
# both ends of the row.
lassign [dict get $combiner_pins VSS] - - - ring -
for {set pair 1} {$pair < $pairs} {incr pair} {
    lassign [dict get $mirror_at $pair] cell mirror_y - cell_w
    lassign [dict get $mirror_at [expr {$pair + 1}]] below below_y below_h below_w
    set top_of_below [expr {$below_y + $below_h}]
    dt::rect metal1 0 $top_of_below $ring $mirror_y
    set right [expr {min($cell_w, $below_w)}]
    dt::rect metal1 [expr {$right - $ring}] $top_of_below $right $mirror_y
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set ports {OUTP OUTN}
foreach prefix {C CB I} {
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        lappend ports $prefix$pair
    }
}
lappend ports VSS

set index 0
foreach port $ports {
    if {[regexp {^I(\d+)$} $port -> pair]} {
        set layer metal3
        lassign [dict get $input_pins $pair] x0 y0 x1 y1
        set class input
        set use signal
    } else {
        lassign [dict get $combiner_pins $port] layer x0 y0 x1 y1
        set y0 [expr {$y0 + $combiner_y}]
        set y1 [expr {$y1 + $combiner_y}]
        set class [expr {[string match OUT* $port] ? "output" : ($port eq "VSS" ? "inout" : "input")}]
        set use [expr {$port eq "VSS" ? "ground" : "signal"}]
    }
    dt::rect $layer $x0 $y0 $x1 $y1
    dt::pin $port $layer [incr index] $class $use $x0 $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

file mkdir $folder
if {[catch {
    box values 0 0 0 0
    dt::save_fixed $block [file join $folder $block.mag]
} message]} {
    file delete -force [file join $folder $block.mag]
    fail "writing $block failed: $message"
}

puts [format "%s: tails {%s}, %d via 3 cuts, %.3f x %.3f um, area %.1f um2" \
          $block $tails $via3_count $width $height [expr {$width * $height}]]
quit -noprompt
