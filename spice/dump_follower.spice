.subckt dump_follower VDD VSS EN INP INN OUT IB

* enable inverse, minimum size
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias termination, 10 uA at moderate inversion
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos bias, 10 uA, wide for tail headroom
XNPB PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16

* nmos pair: 10 uA tail, lvt for 0.9 v common mode at ss_1v62_m40
XTN SN IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 F2 INP SN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 F1 INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos pair: 10 uA tail, lvt and wide for 0.5 v common mode
XTP SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
XM3 H2 INP SP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
XM4 H1 INN SP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16

* folded cascode, 15 uA per side, lvt so the gate nodes sit between the output thresholds
XMP1 F1 TL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 F2 TL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC1 TL VCP F1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC2 GP VCP F2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 H1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 H2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNC1 BL VCN H1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 GN VCN H2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating current source, copy of the class ab pair
XFP BL VABP TL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN TL VABN BL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class ab pair, 5 uA each in the quiescent state
XABP GN VABP GP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XABN GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output: 100 uA quiescent, w/l for 300 uA dc either way with 0.4 v of extra drive
XPO OUT GP VP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
XNO OUT GN VN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
* supply switches, about 100 ohm: the lvt output pair alone leaks too much in power-down
XSWP VP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
XSWN VN EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* class ab references: 1/20 copy of the output plus a copy of the class ab device, 5 uA each
XNAP VABP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP1 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2 VABP VABP P1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAN VABN PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN2 VABN VABN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gates, 2.5 uA diodes sized for about 0.15 v across the folding devices
XNVP VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVN VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNVN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller capacitors to both output gates, 0.25 pf each
XCP GP OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCN GN OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* power-down clamps, minimum size, output left floating
XCIB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTL TL EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVP VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVN VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAP VABP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAN VABN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCGP GP EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGN GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
