* ============================================================================
* dt_mcml.spice    MCML delay stage with dummy restorer load
* ============================================================================

.subckt dt_mcml INP INN OUTP OUTN VBP VCTRL VDD VSS

* input pair, two fingers a side
XMPA OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15
XMPB OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15
XMNA OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15
XMNB OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15

* tail on VCTRL
XTA  CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTB  CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTC  CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTD  CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTE  CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTF  CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1

* loads: triode PMOS on VBP beside the poly resistor
XLPA OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLPB OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLPC OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLPD OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLNA OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLNB OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLNC OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLND OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XRP  VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=15.5
XRN  VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 l=15.5

* node capacitance
XCP  VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.05 l=1.2
XCN  VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.05 l=1.2

* dummy restorer input
XDP  VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XDN  VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

.ends dt_mcml
