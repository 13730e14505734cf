# ============================================================================
# dt_cap.tcl    MIM capacitor unit layout, writes mag/dt_cap.mag
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
set root $dt::root

# ----------------------------------------------------------------------------
# Device size (um)
# ----------------------------------------------------------------------------

set w 10.0
set l 10.0

# ----------------------------------------------------------------------------
# Layout constants (um)
# ----------------------------------------------------------------------------

set margin      0.50
set contact_gap 1.00
set strap       2.00
set strap_inset 0.20
set pin_depth   0.50

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Two abutted units leave twice the margin between their capm plates, which
# must clear capm.2a (0.84 um).  The metal 3 bottom plate fills the cell, so the
# plates of neighbours merge and capm.2b (1.2 um between separate bottom
# plates) never applies.
dt::require {2 * $margin >= 0.84} "capm spacing between abutted units"
dt::require {$contact_gap >= 0.14} "capm enclosure of via3"
dt::require {$strap_inset >= 0.065} "metal 4 enclosure of via3"

set width    [expr {$w + 2 * $margin}]
set height   [expr {$l + 2 * $margin}]
set cap_x0   $margin
set cap_y0   $margin
set cap_x1   [expr {$margin + $w}]
set cap_y1   [expr {$margin + $l}]
set strap_x0 [expr {($width - $strap) / 2}]
set strap_x1 [expr {$strap_x0 + $strap}]
set strap_y0 [expr {($height - $strap) / 2}]
set strap_y1 [expr {$strap_y0 + $strap}]

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

load dt_cap -silent
dt::clear
property generator layout/leaves/dt_cap.tcl

# ----------------------------------------------------------------------------
# Bottom plate, metal 3 edge to edge
# ----------------------------------------------------------------------------

dt::rect metal3 0 0 $width $height

# ----------------------------------------------------------------------------
# Top plate, via3 cross and metal 4 straps to every edge
# ----------------------------------------------------------------------------

# Metal 4 is kept to a cross over the top plate.  A full metal 4 plate
# added 3.6 fF of fringe to the bottom plate in Magic's extraction and put
# metal 4 density past the kit's 0.6 limit.
dt::rect mimcap $cap_x0 $cap_y0 $cap_x1 $cap_y1
dt::rect mimcc [expr {$strap_x0 + $strap_inset}] [expr {$cap_y0 + $contact_gap}] \
               [expr {$strap_x1 - $strap_inset}] [expr {$cap_y1 - $contact_gap}]
dt::rect mimcc [expr {$cap_x0 + $contact_gap}] [expr {$strap_y0 + $strap_inset}] \
               [expr {$cap_x1 - $contact_gap}] [expr {$strap_y1 - $strap_inset}]

dt::rect metal4 $strap_x0 0 $strap_x1 $height
dt::rect metal4 0 $strap_y0 $width $strap_y1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

dt::pin TOP metal4 1 inout signal 0 $strap_y0 $pin_depth $strap_y1
dt::pin BOT metal3 2 inout signal 0 0 $margin $margin

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

puts [format "dt_cap: %.3f x %.3f um, capm %.3f x %.3f um" $width $height $w $l]
box values 0 0 0 0
dt::save_fixed dt_cap [file join $root mag dt_cap.mag]
quit -noprompt
