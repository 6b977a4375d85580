.subckt replica_amp VDD VSS EN INP INN OUT COMP IB

* enable inverse, minimum size
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias termination, 10 uA at moderate inversion
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos bias, 10 uA
XNPB PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide so the pmos tails keep 0.1 v of headroom
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16

* nmos tail, 7.5 uA, shared so its mismatch cannot become offset
* not 10 uA: the tails no longer starve at 0.9 v, and 10 uA would cost 13 uA more supply at tt_1v80_27
XTN SNT IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* source degeneration, 10 kohm each: every uA of mirror error behind the pairs reads as R + 1/gm, about 20 mv, at the input
XRN1 SN1 SNT VSS sky130_fd_pr__res_high_po w=0.69 l=20.1
XRN2 SN2 SNT VSS sky130_fd_pr__res_high_po w=0.69 l=20.1
* nmos pair: lvt for 0.9 v common mode at ss_1v62_m40, long for matching
XM1 A INP SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XM2 B INN SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* pmos tail, 7.5 uA, shared as for the nmos pair
XTP SPT PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* source degeneration, as for the nmos pair
XRP1 SP1 SPT VSS sky130_fd_pr__res_high_po w=0.69 l=20.1
XRP2 SP2 SPT VSS sky130_fd_pr__res_high_po w=0.69 l=20.1
* pmos pair: lvt and wide for 0.5 v common mode
XM3 C INP SP1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
XM4 D INN SP2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16

* a sums i(m1) and i(m4): lvt diode keeps m1 saturated at 1.3 v
XPA AS A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XPAC A VCP AS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* i(m4) folded into a: regular and long for matching
XND DS D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDC D VCN DS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDA AD D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDAC A VCN AD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* i(m2) folded into c: lvt for m2 at 1.3 v, long for matching
XPBD BS B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBDC B VCP BS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBC BC B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBCC C VCP BC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* c sums i(m3) and i(m2): regular for matching
XNC CS C VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XNCC C VCN CS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* output: x4 mirrors, 30 uA quiescent and up to 60 uA to slew the gates
XPO OP A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XPOC OUT VCP OP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
XNO ON C VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
XNOC OUT VCN ON VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74

* cascode gates, 2.5 uA diodes sized for about 0.15 v across the mirrors
XNVP VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPVN VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNVN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller capacitor across the replica source: COMP is tied to the replica node outside, so a loop break at INP sees one loop
* 1.17 pF: the lvt replica switches load the replica node, and 0.81 pF left the main loop at 35 deg
XCC COMP CZ sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* zero resistor, about 3.2 kohm; at 4.8 kohm the path through the capacitor crossed the loop at 110 MHz
XRZ CZ OUT VSS sky130_fd_pr__res_high_po w=0.69 l=6

* power-down clamps, minimum size
XCIB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA A EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCC2 C ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVP VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVN VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the pump gates to the supply
XCO OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
