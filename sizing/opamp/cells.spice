* ============================================================================
* cells.spice    replica-bias op-amps and replica half
* ============================================================================
* generator  sizing/opamp.tcl

.subckt dt_opamp INP INN OUT IB VDD VSS

* input followers
XFOLP1 VDD INP FP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFOLN1 VDD INN FN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower sinks
XSINKP1 FP IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKP2 FP IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKN1 FN IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKN2 FN IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirror
XBIAS1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1 PB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP4 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail
XTAIL1 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL2 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL3 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL4 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
XPAIRP1 O1 FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRP2 O1 FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRP3 O1 FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRP4 O1 FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN1 D1 FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN2 D1 FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN3 D1 FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN4 D1 FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror load
XMIRA1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIRA2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIRB1 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIRB2 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage
XDRIVE1 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRIVE2 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRIVE3 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRIVE4 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRIVE5 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRIVE6 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRIVE7 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDRIVE8 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD1 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD2 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD3 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD4 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD5 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD6 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD8 OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nulling resistor
XNULL1 O1 VDD CZ VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Miller capacitor
XCC1 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC2 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC3 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC4 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC5 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC6 OUT CZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends dt_opamp

.subckt dt_opamp_fc INP INN OUT IB VDD VSS

* input followers
XFOLP1 VDD INP FP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFOLN1 VDD INN FN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower sinks
XSINKP1 FP IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKP2 FP IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKN1 FN IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKN2 FN IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirror
XBIAS1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1 PB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP4 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail
XTAIL1 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL2 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL3 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL4 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL5 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL6 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL7 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL8 TS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
XPAIRP1 FA FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRP2 FA FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRP3 FA FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRP4 FA FP TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN1 FB FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN2 FB FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN3 FB FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIRN4 FB FN TS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* folding sinks
XFOLDA1 FA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFOLDA2 FA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFOLDB1 FB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFOLDB2 FB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascodes
XCASNA1 CA VCN FA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCASNB1 OUT VCN FB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror
XTOPA1 PA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTOPA2 PA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTOPA3 PA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTOPA4 PA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTOPB1 PC CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTOPB2 PC CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTOPB3 PC CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTOPB4 PC CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascodes
XCASPA1 CA VCP PA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCASPB1 OUT VCP PC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
XVCNP1 VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVCNP2 VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVCNP3 VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVCNP4 VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XVCN1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVCPN1 VCP IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVCP1 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends dt_opamp_fc

.subckt dt_replica VR VBP VCTRL VDD VSS

* half of dt_mcml
XMNA VR VDD CS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15
XMNB VR VDD CS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15
XTA CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTB CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTC CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTD CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTE CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XTF CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XLPA VR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLPB VR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLPC VR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XLPD VR VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.8
XRP VDD VR VSS sky130_fd_pr__res_high_po_0p69 l=15.5
XCP VSS VR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.05 l=1.2
XDP VSS VR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

.ends dt_replica
