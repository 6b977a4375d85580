.subckt ota VDD VSS EN INP INN OUT IB

* enable
* minimum logic
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum logic
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias
* 10 ua reference, l = 0.5 like the tail
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 x ib: the bleed gates charge in about 20 ns
XMBN BP IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit for the bleed sources, same l
XMBP BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* half of bp
XMCP CN BP VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.5 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* weak diode, leaves about 0.25 v across m7 and m8
XMCN CN CN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 49 x ib; l = 0.5 keeps its gate small enough for ib to charge in about 25 ns
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=8.12 ps=22.12

* input pair
* w/l = 400 for weak inversion, short l keeps the drain and gate caps low
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* matched to m1
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* bleed sources
* 9 x bp, takes about 80 % of the pair current off the diode; l = 0.5 for a small gate load
XM9 D1 BP VDD VDD sky130_fd_pr__pfet_01v8 w=41 l=0.5 nf=4 ad=5.945 as=8.9175 pd=42.16 ps=63.24
* matched to m9
XM10 D2 BP VDD VDD sky130_fd_pr__pfet_01v8 w=41 l=0.5 nf=4 ad=5.945 as=8.9175 pd=42.16 ps=63.24

* diode loads and output mirrors
* wide, so its vsg leaves the pair out of triode at sf, 1.62 v and -40 c
* l = 0.4 trades output resistance against the mirror pole
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* matched to m3
XM4 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 1:1 with m3
XM5 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 1:1 with m4
XM6 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* lvt for headroom at out = 0.5 v
XM7C D3 CN D4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* l = 0.5 for flicker noise, vdsat still well under the 0.25 v the cascode leaves
XM7 D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=4 ad=2.465 as=3.6975 pd=18.16 ps=27.24
* same as m7c
XM8C OUT CN D5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 1:1 with m7
XM8 D5 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=4 ad=2.465 as=3.6975 pd=18.16 ps=27.24

* power-down clamps
* minimum switch
XMS1 IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
XMS2 D1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
XMS3 D2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
XMS4 D3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
XMS6 BP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch
XMS5 CN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
