* dt_pair with one finger 10 nm wide
.subckt dt_pair DC DCB C CB TAIL VSS
XA1 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XA2 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XA3 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XA4 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4.01 l=0.15
XB1 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XB2 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XB3 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XB4 DCB CB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends dt_pair
