* dt_pair with a width that is no number
.subckt dt_pair DC DCB C CB TAIL VSS
XA1 DC C TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=four l=0.15
.ends dt_pair
