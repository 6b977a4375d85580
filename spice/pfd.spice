.subckt pfd VDD VSS INEN EN REF FB UP UPB DN DNB

* input gates
XGR REF INEN VSS VSS VDD VDD RCK sky130_fd_sc_hd__and2_2
XGF FB INEN VSS VSS VDD VDD FCK sky130_fd_sc_hd__and2_2

* state flip-flops
XFU RCK VDD RSTB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_2
XFD FCK VDD RSTB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_2

* reset: both high, held while EN is low
* no delay cell: the flip-flop reset alone keeps both lines high longer than the pump switches take to settle
XRN QU QD VSS VSS VDD VDD RN sky130_fd_sc_hd__nand2_1
XRA RN EN VSS VSS VDD VDD RSTB sky130_fd_sc_hd__and2_1

XDU VDD VSS QU UP UPB pfd_driver
XDD VDD VSS QD DN DNB pfd_driver
.ends

.subckt pfd_driver VDD VSS Q OUT OUTB

* true side: inverter
XP1 A Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 A Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* complement side: transmission gate, matches the inverter delay
XPT Q VSS B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT Q VDD B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line drivers: about 150 fF of switch gates and wire each
XP2 OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
XN2 OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16
XP3 OUTB B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
XN3 OUTB B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=1.16 ps=5.16

* weak cross-coupled pair: pulls the two crossings together
XP4 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP5 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
