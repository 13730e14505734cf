.subckt dt_mirror_unit D G VSS
XU1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.65 l=1.2 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XU2 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.65 l=1.2 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XU3 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.65 l=1.2 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
.ends dt_mirror_unit
