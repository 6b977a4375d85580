pump currents against the output voltage, both pumps from rail to rail
.include $ROOT/benches/fixtures.spice

XBIAS VDD 0 VDD IBIAS NB NC IBO IBB IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XPUMP VDD 0 DN DNB UP UPB X DMP_M REP_M PG_M
+ UP UPB DN DNB FILT DMP_A REP_A PG_A NB NC pump_pair
XRAM VDD 0 VDD REP_M X PG_M REP_M IB_RM replica_amp
XRAA VDD 0 VDD REP_A FILT PG_A REP_A IB_RA replica_amp
XDFM VDD 0 VDD VMID DMP_M DMP_M IB_FM dump_follower
XDFA VDD 0 VDD FILT DMP_A DMP_A IB_FA dump_follower
XCDM DMP_M 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDA DMP_A 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* route loads as in loop_filter
CWGM PG_M 0 3f
CWGA PG_A 0 3f
CWRM REP_M 0 4f
CWRA REP_A 0 4f
CWDM DMP_M 0 4f
CWDA DMP_A 0 4f

VDD VDD 0 {vdd}
VMID VMID 0 0.9
XIB IBIAS ibias_source

* ota, buffer and pfd biases terminated as in their own blocks
XTO IBO IBO 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB IBB IBB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPF IB_PFD IB_PFD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfd lines held at up from 0 to 40.5 ms, dn to 81.5 ms and both after, with 10 ns edges
VUP UP 0 PWL(0 {vdd} 40.5m {vdd} 40.50001m 0 81.5m 0 81.50001m {vdd})
VUPB UPB 0 PWL(0 0 40.5m 0 40.50001m {vdd} 81.5m {vdd} 81.50001m 0)
VDN DN 0 PWL(0 0 40.5m 0 40.50001m {vdd})
VDNB DNB 0 PWL(0 {vdd} 40.5m {vdd} 40.50001m 0)

* both outputs ramp at 50 mV per ms: up from 0 to vdd, down again, and up once more, holding vdd or 0
* between the ramps so that each state starts on a settled point
.param rise={20m * vdd}
VX X 0 PWL(0 0 {rise} {vdd} {81m - rise} {vdd} 81m 0 82m 0 {82m + rise} {vdd})
VF FILT 0 PWL(0 0 {rise} {vdd} {81m - rise} {vdd} 81m 0 82m 0 {82m + rise} {vdd})

* a breakpoint every millisecond, so each sample at a 50 mV step is a computed point, not an interpolation
VTICK TICK 0 PWL(0 0 1m 1 2m 0) r=0
RTICK TICK 0 1k

* gear, because the trapezoidal rule leaves the loops ringing after each state change at steps this long
.options method=gear

.control
set noinit
save v(x) i(vx) v(filt) i(vf) v(up) v(dn)
tran 1m 122m 0 1m
linearize v(x) i(vx) v(filt) i(vf) v(up) v(dn)
set wr_singlescale
set wr_vecnames
wrdata pump_sweep.txt v(x) i(vx) v(filt) i(vf) v(up) v(dn)
.endc
.end
