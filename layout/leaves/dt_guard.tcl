# ============================================================================
# dt_guard.tcl    guard-ring segment layout, writes mag/dt_guard.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root

# ----------------------------------------------------------------------------
# Size (um)
# ----------------------------------------------------------------------------

# The segment is square and symmetric in both axes, so it is placed in one
# orientation on every side and at the corners alike.
set pitch 0.48

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_guard -silent
dt::clear
property generator layout/leaves/dt_guard.tcl

# ----------------------------------------------------------------------------
# Tap, local interconnect and metal 1
# ----------------------------------------------------------------------------

# Every layer covers the whole square, so abutted segments merge on all
# three.  The single contact stack sits in the centre, which keeps cuts of
# neighbouring segments one pitch apart.
set cut [dt::tap_column psd psc 0 0 $pitch $pitch]
dt::mcon_bar {*}$cut
dt::rect locali 0 0 $pitch $pitch
dt::rect metal1 0 0 $pitch $pitch

# ----------------------------------------------------------------------------
# Port
# ----------------------------------------------------------------------------

dt::pin VSS metal1 1 inout ground 0 0 $pitch $pitch

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_guard: %.3f x %.3f um" $pitch $pitch]
box values 0 0 0 0
dt::save_fixed dt_guard [file join $root mag dt_guard.mag]
quit -noprompt
