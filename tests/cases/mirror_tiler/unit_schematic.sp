one dt_mirror_unit copying another, output drain swept
* ============================================================================
* unit_schematic.sp    mirror unit schematic, output current against drain
* ============================================================================

* The test puts the kit models and the netlist/ schematic after the title
* line and searches sweep.txt itself.

* ----------------------------------------------------------------------------
* Reference and output units
* ----------------------------------------------------------------------------

* 50 uA a unit, 1.5 V at tt
.temp 27
VDD  vdd 0 1.5
IREF vdd g 50u
VOUT d   0 0.6062
XREF g g 0 dt_mirror_unit
XOUT d g 0 dt_mirror_unit

.control
dc vout 0 0.7 0.001
set wr_singlescale
set wr_vecnames
wrdata sweep.txt i(vout) v(g)
.endc

.end
