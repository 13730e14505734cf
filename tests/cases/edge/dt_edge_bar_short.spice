* ============================================================================
* dt_edge_bar.spice    complement edge gate CB = NOT A OR B
* ============================================================================

.subckt dt_edge_bar A AB B CB VDD VSS

* pull-up
XRAISE CB A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

* pass device on AB
XPASSA CB AB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35

.ends dt_edge_bar
