# ============================================================================
# dt_guard_strip.tcl    dt_guard straight run and corner strips
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. tilers ring_tiler.tcl]
set root   $dt::root
set leaf   dt_guard
set folder [file join $root build strips]

# ----------------------------------------------------------------------------
# Placements
# ----------------------------------------------------------------------------

# Segment positions in pitches.  The ring tiler places the leaf unflipped
# only, so the straight run abuts it end to end along x and the corner
# strip turns from x to y through a shared corner segment.
#       strip                   abutted             positions
set strips {
        dt_guard_strip          "end to end"        {{0 0} {1 0} {2 0} {3 0}}
        dt_guard_corner_strip   "around a corner"   {{2 0} {1 0} {0 0} {0 1} {0 2}}
}

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

set pitch [dt::ring_pitch $root]
cd $root
addpath mag
file mkdir $folder

foreach {strip abutted positions} $strips {
    load $strip -silent
    dt::clear
    property generator layout/leaves/dt_guard_strip.tcl
    foreach position $positions {
        lassign $position i j
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        box [dt::um $x] [dt::um $y] [dt::um $x] [dt::um $y]
        getcell $leaf
    }
    dt::pin VSS metal1 1 inout ground 0 0 $pitch $pitch

    set handle [open [file join $folder $strip.spice.tmp] w]
    puts $handle "* $strip: dt_guard abutted $abutted"
    puts $handle "* generator  layout/leaves/dt_guard_strip.tcl"
    puts $handle ".subckt $strip VSS"
    set index 0
    foreach position $positions {
        puts $handle "X[incr index] VSS $leaf"
    }
    puts $handle ".ends $strip"
    close $handle
    box values 0 0 0 0
    dt::save_fixed $strip [file join $folder $strip.mag]
    file rename -force [file join $folder $strip.spice.tmp] [file join $folder $strip.spice]
    puts [format "%s: %d segments of %.3f um" $strip [llength $positions] $pitch]
}
quit -noprompt
