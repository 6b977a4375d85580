.subckt loop_filter VDD VSS REF FB PD IBIAS VMID VTUNE READY

* sequencer clock: ref gated by pd at the root
XCG PD REF VSS VSS VDD VDD SCK0 sky130_fd_sc_hd__and2b_1
XCB SCK0 VSS VSS VDD VDD SCK sky130_fd_sc_hd__clkbuf_1
* clock pins of twelve dfrtp flip-flops and their wire
CSCK SCK VSS 32f

* wake sequencer, co-simulated; models come from the testbench
ASEQIN [SCK PD] [SCKD PDD] seq_in
ASEQ [SCKD PDD] [BEND PRED PUMD RDYD] wake_seq
ASEQOUT [BEND PUMD RDYD] [BENA PUMA RDYA] seq_out
ASEQPRE [PRED] [PREA] seq_preset
XBB BENA VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
XBP PREA VSS VSS VDD VDD PRESET sky130_fd_sc_hd__buf_4
XBPB PRESET VSS VSS VDD VDD PRESETB sky130_fd_sc_hd__inv_4
XBEB BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_2
XBU PUMA VSS VSS VDD VDD PUMP_EN sky130_fd_sc_hd__buf_2
XBR RDYA VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_4

XCORE VDD VSS REF FB IBIAS VMID VTUNE BIAS_EN BIAS_ENB PUMP_EN PRESET PRESETB loop_core

* estimated wire loads of the sequencer outputs
CWE BIAS_EN VSS 40f
CWP PRESET VSS 30f
CWPB PRESETB VSS 30f
CWQ PUMP_EN VSS 20f
CWEB BIAS_ENB VSS 20f
.ends

* the analog loop with its enables as ports; the step bench drives them in lock
.subckt loop_core VDD VSS REF FB IBIAS VMID VTUNE BIAS_EN BIAS_ENB PUMP_EN PRESET PRESETB

XBIAS VDD VSS BIAS_EN IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XPFD VDD VSS BIAS_EN PUMP_EN REF FB UP UPB DN DNB IB_PFD pfd

* main pump sinks from X on UP, assist pump sources into FILT
XPUMP VDD VSS DN DNB UP UPB X DMP_M REP_M PG_M
+ UP UPB DN DNB FILT DMP_A REP_A PG_A NB NC pump_pair
XRAM VDD VSS BIAS_EN REP_M X PG_M REP_M IB_RM replica_amp
XRAA VDD VSS BIAS_EN REP_A FILT PG_A REP_A IB_RA replica_amp
XDFM VDD VSS BIAS_EN VMID DMP_M DMP_M IB_FM dump_follower
XDFA VDD VSS BIAS_EN FILT DMP_A DMP_A IB_FA dump_follower
* dump decoupling: 1.8 pF each
XCDM DMP_M VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDA DMP_A VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XOTA VDD VSS BIAS_EN VMID X FILT IB_OTA ota

XNET X FILT VSS filter_network

* feedback taken at the pin
XBUF VDD VSS BIAS_EN FILT VTUNE VTUNE IB_BUF tune_buffer

* preset: FILT is shorted to X, so the enabled ota follows VMID and C1 and C2 discharge
* switches of a few hundred ohms: they carry only offset and leakage currents, and C1 discharges through R1
XPFN FILT PRESET X VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFP FILT PRESETB X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
* X and VTUNE are held at VMID only while the ota and the buffer are off, so neither drives into VMID
XPXN X BIAS_ENB VMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPXP X BIAS_EN VMID VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
XPTN VTUNE BIAS_ENB VMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTP VTUNE BIAS_EN VMID VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16

* estimated wire loads
* the pump core's own wiring comes from its extraction; below are the routes outside it
CWT VTUNE VSS 60f
CWM VMID VSS 40f
* each pfd line runs about 170 um in a bundle to one pin on each side of the core
CWU UP VSS 25f
CWUB UPB VSS 25f
CWD DN VSS 25f
CWDB DNB VSS 25f
* replica amplifiers, dump followers and bias sit against the core, 30 to 40 um of metal3
CWGM PG_M VSS 3f
CWGA PG_A VSS 3f
CWRM REP_M VSS 4f
CWRA REP_A VSS 4f
CWDM DMP_M VSS 4f
CWDA DMP_A VSS 4f
CWNB NB VSS 3f
CWNC NC VSS 3f
CWR REF VSS 20f
CWB FB VSS 20f
.ends
