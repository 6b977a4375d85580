.subckt pfd VDD VSS INEN EN REF FB UP UPB DN DNB IB

* input gates
XGR REF INEN VSS VSS VDD VDD RCK sky130_fd_sc_hd__and2_2
XGF FB INEN VSS VSS VDD VDD FCK sky130_fd_sc_hd__and2_2

* reference state stage
* set by the clock edge and cleared by DET. Kit flip-flops are too slow here: at ss, 1.62 V, -40 C
* their clock and reset delays exceed half an FB period at twice the reference, and edges are lost.
* arm node, dynamic while the clock is high, recharged within half an fb period
* every pmos that is off in power-down has l = 0.18 um: at ff, 1.98 V, 85 C it leaks about 45 na/um at 0.15 um
* and 0.2 to 1.5 na/um at 0.18 um, for 10 to 15 % less current
XAPU ARMU1 DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XACU ARMU RCK ARMU1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XARU ARMU DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* state node: wide pull-up for a short reset
XSPU QUB ARMU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSCU QUB RCK SETU VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAU SETU ARMU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* true output, widened with its longer pmos so that the ramp starts as early as before
XQPU QU QUB VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XQNU QU QUB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* keeper, weak against the set stack and the pull-up
XKPU QUB QU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNU QUB QU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback state stage
XAPD ARMD1 DET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XACD ARMD FCK ARMD1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XARD ARMD DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPD QDB ARMD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSCD QDB FCK SETD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAD SETD ARMD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQPD QD QDB VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XQND QD QDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKPD QDB QD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKND QDB QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp bias, 20 uA over replicas of the two ramp switches
XBD IB IB IB1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XBS1 IB1 VDD IB2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBS2 IB2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.8 pf holds IB within 30 mv against the kick of the ramp source
XCB IB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* power-down clamp
XBC IB INENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP INENB INEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN INENB INEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset ramp, precharged while either state is clear
* the switches take QU and QD, one inverter after the state nodes, and the lines start one NOR
* gate after them. The NOR slows down more at ss, so the ramp starts early there by the same amount.
* source, x27 of the bias, about 0.5 ma
XRS RAMP IB RAMP1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* switches, about 50 mv each
XRU RAMP1 QU RAMP2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRD RAMP2 QD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* precharge within about 0.1 ns
XPU RAMP QU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD RAMP QD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 53 ff of mim at tt, more with junctions and the detector gate, for a reset of 270 to 315 ps: at ss the line
* pulses are then well wider than their own edges, and the charge per ps of phase error stays within 1.3 of
* its tt figure.
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* reset detector, held high while EN is low
XDP DET RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN DET RAMP DETN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDE DETN EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDEP DET EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line gates, high from the set until DET
XGPU1 GU1 DET VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGPU2 GU QUB GU1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGNU1 GU DET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGNU2 GU QUB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPD1 GD1 DET VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGPD2 GD QDB GD1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGND1 GD DET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGND2 GD QDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverse of each gated line, light load so that its edges stay sharp
XBPU GUB GU VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBNU GUB GU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPD GDB GD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBND GDB GD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XDU VDD VSS GUB UP UPB pfd_driver
XDD VDD VSS GDB DN DNB pfd_driver
.ends

.subckt pfd_driver VDD VSS INB OUT OUTB

* both lines come from inverter chains of equal depth after the split, with the same pmos to nmos ratio, so
* a change in that ratio over corners moves both alike. The complement chain starts one inversion later;
* the true pre-driver is made slower to absorb it.

* split: drives the true pre-driver and the complement split at a fanout of about 2.5
XSP SPLIT INB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSN SPLIT INB VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
* complement split: fanout under one, so the extra inversion costs about 30 ps at ss, 1.62 V
XKP SPLITB SPLIT VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XKN SPLITB SPLIT VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* pre-drivers: the true one is two thirds of the complement one, which delays it by the complement split
XTP1 PRE SPLIT VDD VDD sky130_fd_pr__pfet_01v8 w=6.6 l=0.18 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
XTN1 PRE SPLIT VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XCP1 PREB SPLITB VDD VDD sky130_fd_pr__pfet_01v8 w=10.2 l=0.18 nf=2 ad=1.479 as=2.958 pd=10.78 ps=21.56
XCN1 PREB SPLITB VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

* line drivers: about 250 ff each of switch gates, 49 ff of core wiring and 25 ff of route (gates estimated from
* their area); the pmos is 3.1 times the
* nmos, which centres the skew of the reset edges between ss, 1.62 V and ff, 1.98 V
XTP2 OUT PRE VDD VDD sky130_fd_pr__pfet_01v8 w=31 l=0.18 nf=6 ad=4.495 as=5.9933 pd=32.74 ps=43.6533
XTN2 OUT PRE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCP2 OUTB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=31 l=0.18 nf=6 ad=4.495 as=5.9933 pd=32.74 ps=43.6533
XCN2 OUTB PREB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends
