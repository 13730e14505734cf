* no dt_pair here
.subckt dt_other A B
XA1 A B A A sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends dt_other
