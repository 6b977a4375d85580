admittances at x and filt of the blocks around the filter network
.include $ROOT/benches/fixtures.spice

XBIAS VDD 0 VDD IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XPUMP VDD 0 DN DNB UP UPB X DMP_M REP_M PG_M
+ UP UPB DN DNB FILT DMP_A REP_A PG_A NB NC pump_pair
XRAM VDD 0 VDD REP_M X PG_M REP_M IB_RM replica_amp
XRAA VDD 0 VDD REP_A FILT PG_A REP_A IB_RA replica_amp
XDFM VDD 0 VDD VMID DMP_M DMP_M IB_FM dump_follower
XDFA VDD 0 VDD FILT DMP_A DMP_A IB_FA dump_follower
XCDM DMP_M 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDA DMP_A 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XOTA VDD 0 VDD VMID X FILT IB_OTA ota
XBUF VDD 0 VDD FILT VTUNE VTUNE IB_BUF tune_buffer
XLOAD VTUNE vtune_load
XTPF IB_PFD IB_PFD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset switches of loop_filter, open
XPFN FILT 0 X 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPFP FILT VDD X VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16
XPXN X 0 VMID 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPXP X VDD VMID VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=1.16 ps=9.16

* route loads as in loop_filter
CWT VTUNE 0 60f
CWGM PG_M 0 3f
CWGA PG_A 0 3f
CWRM REP_M 0 4f
CWRA REP_A 0 4f
CWDM DMP_M 0 4f
CWDA DMP_A 0 4f

VDD VDD 0 {vdd}
VMID VMID 0 0.9
XIB IBIAS ibias_source

* pumps idle: currents steered to the dump nodes
VUP UP 0 0
VUPB UPB 0 {vdd}
VDN DN 0 0
VDNB DNB 0 {vdd}

VX X 0 dc 0.9 ac 1
VF FILT 0 dc 0.9 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10 10g
wrdata nodes_x.txt i(vx) i(vf)
alter vx ac = 0
alter vf ac = 1
ac dec 10 10 10g
wrdata nodes_filt.txt i(vx) i(vf)
.endc
.end
