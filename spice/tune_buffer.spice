.subckt tune_buffer VDD VSS EN INP INN OUT IB

* enable inverse
* minimum size, drives only the clamp gates
XMPEN enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, drives only the clamp gates
XMNEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias
* ib termination, 2.5 uA/um, long l for mirror accuracy
XMNIB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 uA into the pmos reference: charges the 1.5 pF of tail and top gates in about 25 ns
XMNREF pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=1.16 ps=17.16
* 10 uA into the pmos cascode bias
XMNPC pcas IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 37 uA into the output source reference
XMNPO pout IB VSS VSS sky130_fd_pr__nfet_01v8 w=14.8 l=1 nf=1 ad=4.292 as=4.292 pd=30.18 ps=30.18
* 1 uA/um keeps vdsat of the pmos sources near 0.15 V
XMPREF pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=2.32 ps=22.32
* 10 uA into the nmos cascode bias
XMPNC ncas pbias VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into the gm-control reference
XMPVR vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode and switch references
* strong inversion, puts the folding nodes about 0.5 V inside VDD
XMPCD pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long l, sets the mirror drains near 0.35 to 0.55 V over corners
XMNCD ncas ncas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vref of 0.65 to 0.74 V, where the tail moves from the p pair to the n pair
XMNVR vref vref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* p input pair
* about 105 uA tail, regular vt because lvt leaks several hundred nA at ff 85 C
XMPTAIL tailp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=115 l=0.5 nf=1 ad=33.35 as=33.35 pd=230.58 ps=230.58
* lvt near weak inversion, conducts up to about 0.95 V input at 1.62 V
XMPINP foldn2 INP tailp VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
* matched to XMPINP
XMPINN foldn1 INN tailp VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
* same size as the pair, takes the tail current once INP is above vref
XMPSW nsw vref tailp VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* n input pair
* receives the diverted p tail current
XMNSW nsw nsw VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ratio 0.685 keeps the n pair gm close to the p pair gm
XMNTAIL tailn nsw VSS VSS sky130_fd_pr__nfet_01v8 w=27.4 l=0.5 nf=1 ad=7.946 as=7.946 pd=55.38 ps=55.38
* lvt near weak inversion, conducts from about 0.7 V input at ss -40 C
XMNINP foldp2 INP tailn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* matched to XMNINP
XMNINN foldp1 INN tailn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* summing stage
* about 86 uA, leaves about 50 uA in the branch with the n pair on
* more current here carried bias noise into the output at 0.5 V (28 against 21 nV/rtHz at ff, 1.62 V, 85 C)
XMPTOP1 foldp1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=84 l=0.5 nf=1 ad=24.36 as=24.36 pd=168.58 ps=168.58
* matched to XMPTOP1
XMPTOP2 foldp2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=84 l=0.5 nf=1 ad=24.36 as=24.36 pd=168.58 ps=168.58
* minimum l, small gate load on the folding node
XMPCAS1 mirr pcas foldp1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* matched to XMPCAS1
XMPCAS2 stage1 pcas foldp2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* short l, small gate load on the folding node
XMNCAS1 mirr ncas foldn1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* matched to XMNCAS1
XMNCAS2 stage1 ncas foldn2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* lvt because the regular nfet flicker noise dominated the input noise
XMNMIR1 foldn1 mirr degen1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to XMNMIR1
XMNMIR2 foldn2 mirr degen2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 1 kohm of degeneration, cuts the mirror noise about 3x
XRS1 degen1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.26
* matched to XRS1
XRS2 degen2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.26

* output stage
* about 15 mS at 1 mA, l=0.18 for output-stage gain
* narrow for a small load on stage1, and at 240 um the noise at 0.5 V came out higher
XMNOUT OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* 24x the reference, about 1 mA; l=0.5 keeps the current flat over the output range
XMPOUT OUT pout VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
* reference for XMPOUT
XMPOREF pout pout VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* miller compensation
* about 1.1 kohm, puts the zero in the left half plane below the output pole
XRZ stage1 zc VSS sky130_fd_pr__res_high_po w=1.41 l=3.54
* 0.72 pF, puts the crossing between 140 and 280 MHz
XCC zc OUT sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* power-down clamps
* minimum size, discharges ib
XMNOFF_IB IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, turns off the n tail
XMNOFF_NSW nsw enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size
XMNOFF_VREF vref enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size
XMNOFF_NCAS ncas enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, turns off the mirror
XMNOFF_MIRR mirr enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, turns off XMNOUT so OUT floats
XMNOFF_STAGE1 stage1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size, turns off the pmos sources
XMPOFF_PBIAS pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size
XMPOFF_PCAS pcas EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, turns off XMPOUT so OUT floats
XMPOFF_POUT pout EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
