* ============================================================================
* cells.spice    swing reference candidates
* ============================================================================
* generator  sizing/reference.tcl

* threshold-difference swing reference
.subckt dt_reference VDD VREF IBIAS VSS

* PMOS mirror
XP11 G1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP21 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP31 IBIAS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* lvt diode at low density
XM11 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM12 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM15 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM16 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM17 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM18 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM19 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM110 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM111 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM112 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM113 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM114 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM115 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM116 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM117 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM118 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM119 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM120 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM121 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM122 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM123 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM124 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM125 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM126 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM127 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM128 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM129 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM130 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM131 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* native follower and V-to-I poly
XM21 PG G1 S2 VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR11 S2 XR1_1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR12 XR1_1 XR1_2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR13 XR1_2 XR1_3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR14 XR1_3 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13

* output native follower
XM31 VREF G1 S3 VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM32 VREF G1 S3 VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR31 S3 XR3_1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR32 XR3_1 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13

* I-to-drop poly
XR21 VDD XR2_1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR22 XR2_1 VREF VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13

* start-up inverter
XPU1 X VSS XPU_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 XPU_1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN3 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN6 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN7 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN8 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up device
XMS1 PG X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dt_reference

* swing reference with a PMOS diode drop
.subckt dt_reference_mos VDD VREF IBIAS VSS

* PMOS mirror
XP11 G1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP21 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP31 IBIAS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* lvt diode at low density
XM11 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM12 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM15 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM16 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM17 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM18 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM19 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM110 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM111 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM112 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM113 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM114 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM115 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM116 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM117 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM118 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM119 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM120 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM121 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM122 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM123 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM124 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM125 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM126 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM127 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM128 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM129 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM130 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM131 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* native follower and V-to-I poly
XM21 PG G1 S2 VSS sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR11 S2 XR1_1 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR12 XR1_1 XR1_2 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR13 XR1_2 XR1_3 VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13
XR14 XR1_3 VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=26.13

* sink for the PMOS diode
XMB1 VREF G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 VREF G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3 VREF G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB4 VREF G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS diode drop
XPD1 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD2 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD3 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD4 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD5 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD6 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD7 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD8 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD9 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD10 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD11 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD12 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD13 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD14 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD15 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD16 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD17 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD18 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPD19 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up inverter
XPU1 X VSS XPU_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 XPU_1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN3 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN6 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN7 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN8 X G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up device
XMS1 PG X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dt_reference_mos
