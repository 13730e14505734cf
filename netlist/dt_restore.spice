* ============================================================================
* dt_restore.spice    MCML-to-CMOS restorer with true and complement outputs
* ============================================================================

.subckt dt_restore INP INN T TB VBN VDD VSS

* input pair
XPAIRP1 DP INP CS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRP2 DP INP CS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRN1 DN INN CS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRN2 DN INN CS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail on VBN
XTAIL1  CS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAIL2  CS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAIL3  CS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAIL4  CS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAIL5  CS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTAIL6  CS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* diode loads
XLOADP1 DP DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADN1 DN DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copies to X and Y
XCOPYX1 X DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOPYX2 X DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOPYY1 Y DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOPYY2 Y DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS mirror, X to Y
XSINKX1 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKX2 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKY1 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKY2 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter chain to T
XINV1P1 N1 Y  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV1N1 N1 Y  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XINV2P1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XINV2N1 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XINV3P1 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3   l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINV3P2 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3   l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XINV3N1 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINV3N2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINV4P1 T  N3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV4P2 T  N3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV4P3 T  N3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV4P4 T  N3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV4P5 T  N3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV4P6 T  N3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINV4N1 T  N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XINV4N2 T  N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* complement driver
XINV5P1 TB N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XINV5N1 TB N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dt_restore
