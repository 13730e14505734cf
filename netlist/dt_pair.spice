* ============================================================================
* dt_pair.spice    combiner NMOS lvt pair, ABBA with dummies and neutralisers
* ============================================================================

.subckt dt_pair DC DCB C CB TAIL VSS

* side A, gates on C
XA1 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XA2 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XA3 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XA4 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

* side B, gates on CB
XB1 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XB2 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XB3 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XB4 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

* neutralisers, source and drain on the opposite output
XNA DCB C DCB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XNB DC CB DC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

* end dummies, every terminal on VSS
XDL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XDR VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15

.ends dt_pair
