dt_edge and dt_edge_bar schematics through states 00 10 11 01 00
* ============================================================================
* schematic_states.sp    edge gate schematics, waveforms for the tests
* ============================================================================

* The test puts the kit models and the netlist/ schematics after the title
* line and measures wave.txt itself.

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

* 60 ps ramps centred on 1, 2, 3 and 4 ns, 1.5 V at tt
.param vdd = 1.5
.temp 27
VDD vdd 0 1.5
VSS vss 0 0
VA  a  0 pwl(0 0   0.97n 0   1.03n 1.5 2.97n 1.5 3.03n 0)
VAB ab 0 pwl(0 1.5 0.97n 1.5 1.03n 0   2.97n 0   3.03n 1.5)
VB  b  0 pwl(0 0   1.97n 0   2.03n 1.5 3.97n 1.5 4.03n 0)

* ----------------------------------------------------------------------------
* Gates and loads
* ----------------------------------------------------------------------------

XE a b c vdd vss dt_edge
XB a ab b cb vdd vss dt_edge_bar
CC  c  0 30f
CCB cb 0 30f

.control
tran 1p 5n 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(a) v(ab) v(b) v(c) v(cb)
.endc

.end
