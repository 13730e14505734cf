.subckt dt_cap TOP BOT
XC1 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dt_cap
