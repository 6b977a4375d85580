.subckt ibias_source IBIAS
* 20 uA from a pmos mirror on its own 1.8 V supply, so an open pin stops it
VBS VBS 0 1.8
IREF IBD 0 20u
XMB1 IBD IBD VBS VBS sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
XMB2 IBIAS IBD VBS VBS sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
.ends

.subckt vtune_load VTUNE
* array input, pad, trace and adc
CARR VTUNE 0 3p
CPAD VTUNE 0 1p
RTRC VTUNE VADC 20
CADC VADC 0 2p
.ends
