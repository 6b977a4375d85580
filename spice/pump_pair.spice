.subckt pump_pair VDD VSS SRC_M SRCB_M SNK_M SNKB_M OUT_M DMP_M REP_M PG_M
+ SRC_A SRCB_A SNK_A SNKB_A OUT_A DMP_A REP_A PG_A NB NC

* main pump
* source units: 125 uA and 30 um2 each; in triode at 1.3 v and 1.62 v they still carry it with pg above 0.25 v
XPS1_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XPS2_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XPS3_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XPS4_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
* steering switches: transmission gates, nmos for 0.5 v and pmos for 1.3 v; the pmos takes under 0.1 v at 1.3 v
XSON_M SP_M SRC_M OUT_M VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XSOP_M SP_M SRCB_M OUT_M VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
XSDN_M SP_M SRCB_M DMP_M VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XSDP_M SP_M SRC_M DMP_M VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
XKON_M OUT_M SNK_M SN_M VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XKOP_M OUT_M SNKB_M SN_M VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
XKDN_M DMP_M SNKB_M SN_M VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XKDP_M DMP_M SNK_M SN_M VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
* cascodes: vdsat about 0.1 v at 125 uA
XKC1_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKC2_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKC3_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKC4_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
* sink units: 125 uA each, x6.25 of the bias reference, 15 um2 a unit
XKS1_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKS2_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKS3_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKS4_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
* replica branch: one unit of each, switches always on
XRPS_M RP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XRON_M RP_M VDD REP_M VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XROP_M RP_M VSS REP_M VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRKN_M REP_M VDD RN_M VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRKP_M REP_M VSS RN_M VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRKC_M RN_M NC RC_M VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XRKS_M RC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9

* assist pump
* source units: 125 uA and 30 um2 each; in triode at 1.3 v and 1.62 v they still carry it with pg above 0.25 v
XPS1_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XPS2_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XPS3_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XPS4_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
* steering switches: transmission gates, nmos for 0.5 v and pmos for 1.3 v; the pmos takes under 0.1 v at 1.3 v
XSON_A SP_A SRC_A OUT_A VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XSOP_A SP_A SRCB_A OUT_A VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
XSDN_A SP_A SRCB_A DMP_A VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XSDP_A SP_A SRC_A DMP_A VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
XKON_A OUT_A SNK_A SN_A VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XKOP_A OUT_A SNKB_A SN_A VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
XKDN_A DMP_A SNKB_A SN_A VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16
XKDP_A DMP_A SNK_A SN_A VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=4.64 ps=16.64
* cascodes: vdsat about 0.1 v at 125 uA
XKC1_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKC2_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKC3_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKC4_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
* sink units: 125 uA each, x6.25 of the bias reference, 15 um2 a unit
XKS1_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKS2_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKS3_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XKS4_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
* replica branch: one unit of each, switches always on
XRPS_A RP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=16.96
XRON_A RP_A VDD REP_A VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XROP_A RP_A VSS REP_A VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRKN_A REP_A VDD RN_A VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRKP_A REP_A VSS RN_A VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRKC_A RN_A NC RC_A VSS sky130_fd_pr__nfet_01v8 w=25 l=0.3 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
XRKS_A RC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.6 nf=5 ad=7.25 as=7.25 pd=7.9 ps=7.9
.ends
