.subckt bias VDD VSS EN IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD

* enable inverse
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* series switch, opens the pin in power-down so the source stops delivering
* transmission gate: at ss, 1.62 V and -40 C an nmos alone has no overdrive at the 0.9 V diode
XSWN IBIAS EN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWP IBIAS ENB NR VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
* input diode: small gate load, so the pin settles in a few ns
XRD NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos bias: twice the input current, so the large gate loads below charge in time
XMP PB NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=1.16 ps=17.16

* pump sink reference: 40 uA in a diode sized for 125 uA in each cascoded sink unit
* no cascode here, so the start waits for nothing; the width takes up the drain-voltage difference
XPR NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=1.16 ps=17.16
XRS NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=0.6 nf=2 ad=2.0 as=2.0 pd=1.16 ps=8.06

* cascode gate: 40 uA in a long diode, about 0.2 v across each sink
XPNC NC PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=1.16 ps=17.16
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.75 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 uA legs to the amplifiers
XPO IB_OTA PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB IB_BUF PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRM IB_RM PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRA IB_RA PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFM IB_FM PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFA IB_FA PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 20 uA to the pfd ramp
XPPF IB_PFD PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16

* power-down clamps
XCNR NR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
