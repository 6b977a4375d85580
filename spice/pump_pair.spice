.subckt pump_pair VDD VSS SRC_M SRCB_M SNK_M SNKB_M OUT_M DMP_M REP_M PG_M
+ SRC_A SRCB_A SNK_A SNKB_A OUT_A DMP_A REP_A PG_A NB NC

* main pump
* source units: 125 uA and 30 um2 each; in triode at 1.3 v and 1.62 v they still carry it with pg above 0.25 v
* each unit is two halves drawn on either side of the common centroid
XPS1A_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS1B_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS2A_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS2B_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS3A_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS3B_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS4A_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS4B_M SP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* steering switches: transmission gates in 12 um fingers. at ss_1v62_m40 and 0.9 v both halves of a gate of
* 1.8 v devices sit at threshold and seven times the width still drops 0.2 v, so the half that conducts at mid-rail is lvt
* source side nmos: conducts at 0.5 v; 12 um as before, now one finger to the row's height
XSON_M SP_M SRC_M OUT_M VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSDN_M SP_M SRCB_M DMP_M VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* source side pmos lvt: conducts at 0.9 and 1.3 v; 48 um at the least l of 0.35 um. twice the width meets 0.1 v at
* 0.9 v, ss_1v62_m40, but its line load takes the supply past 6 ma
XSOP_M SP_M SRCB_M OUT_M VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
XSDP_M SP_M SRC_M DMP_M VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
* sink side nmos lvt: conducts at 0.5 and 0.9 v; 96 um, for the same reason
XKON_M OUT_M SNK_M SN_M VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=15.84 as=19.32 pd=98.64 ps=123.22
XKDN_M DMP_M SNKB_M SN_M VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=15.84 as=19.32 pd=98.64 ps=123.22
* sink side pmos: conducts at 1.3 v; 50 um in 12.5 um fingers drops no more there than the 48 um in 6 um fingers did
XKOP_M OUT_M SNKB_M SN_M VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=51.32 ps=76.9
XKDP_M DMP_M SNK_M SN_M VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=51.32 ps=76.9
* cascodes: vdsat about 0.1 v at 125 uA, in halves like the sources
XKC1A_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC1B_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC2A_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC2B_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC3A_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC3B_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC4A_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC4B_M SN_M NC SC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
* sink units: 125 uA each, x6.25 of the bias reference, 15 um2 a unit, in halves like the sources
XKS1A_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS1B_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS2A_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS2B_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS3A_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS3B_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS4A_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS4B_M SC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
* replica branch: one unit of each, switches always on
XRPSA_M RP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XRPSB_M RP_M PG_M VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* replica switches, always on: a quarter of each steering half, of its kind, so the branch stays 1:4
XRON_M RP_M VDD REP_M VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XROP_M RP_M VSS REP_M VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRKN_M REP_M VDD RN_M VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.96 as=7.44 pd=24.66 ps=49.24
XRKP_M REP_M VSS RN_M VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRKCA_M RN_M NC RC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XRKCB_M RN_M NC RC_M VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XRKSA_M RC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XRKSB_M RC_M NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16

* assist pump
* source units: 125 uA and 30 um2 each; in triode at 1.3 v and 1.62 v they still carry it with pg above 0.25 v
* each unit is two halves drawn on either side of the common centroid
XPS1A_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS1B_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS2A_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS2B_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS3A_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS3B_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS4A_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XPS4B_A SP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* steering switches: transmission gates in 12 um fingers. at ss_1v62_m40 and 0.9 v both halves of a gate of
* 1.8 v devices sit at threshold and seven times the width still drops 0.2 v, so the half that conducts at mid-rail is lvt
* source side nmos: conducts at 0.5 v; 12 um as before, now one finger to the row's height
XSON_A SP_A SRC_A OUT_A VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSDN_A SP_A SRCB_A DMP_A VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* source side pmos lvt: conducts at 0.9 and 1.3 v; 48 um at the least l of 0.35 um. twice the width meets 0.1 v at
* 0.9 v, ss_1v62_m40, but its line load takes the supply past 6 ma
XSOP_A SP_A SRCB_A OUT_A VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
XSDP_A SP_A SRC_A DMP_A VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
* sink side nmos lvt: conducts at 0.5 and 0.9 v; 96 um, for the same reason
XKON_A OUT_A SNK_A SN_A VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=15.84 as=19.32 pd=98.64 ps=123.22
XKDN_A DMP_A SNKB_A SN_A VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=15.84 as=19.32 pd=98.64 ps=123.22
* sink side pmos: conducts at 1.3 v; 50 um in 12.5 um fingers drops no more there than the 48 um in 6 um fingers did
XKOP_A OUT_A SNKB_A SN_A VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=51.32 ps=76.9
XKDP_A DMP_A SNK_A SN_A VDD sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=51.32 ps=76.9
* cascodes: vdsat about 0.1 v at 125 uA, in halves like the sources
XKC1A_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC1B_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC2A_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC2B_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC3A_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC3B_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC4A_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKC4B_A SN_A NC SC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
* sink units: 125 uA each, x6.25 of the bias reference, 15 um2 a unit, in halves like the sources
XKS1A_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS1B_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS2A_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS2B_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS3A_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS3B_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS4A_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XKS4B_A SC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
* replica branch: one unit of each, switches always on
XRPSA_A RP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XRPSB_A RP_A PG_A VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* replica switches, always on: a quarter of each steering half, of its kind, so the branch stays 1:4
XRON_A RP_A VDD REP_A VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XROP_A RP_A VSS REP_A VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRKN_A REP_A VDD RN_A VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.96 as=7.44 pd=24.66 ps=49.24
XRKP_A REP_A VSS RN_A VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XRKCA_A RN_A NC RC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XRKCB_A RN_A NC RC_A VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.3 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XRKSA_A RC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
XRKSB_A RC_A NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.6 nf=2 ad=1.8125 as=3.625 pd=13.08 ps=26.16
.ends
