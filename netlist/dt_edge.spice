* ============================================================================
* dt_edge.spice    edge gate C = A AND NOT B
* ============================================================================

.subckt dt_edge A B C VDD VSS

* pass device, own n-well on A
XPASSA C B A A sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPASSB C B A A sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* pull-down
XPULL  C B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15

.ends dt_edge
