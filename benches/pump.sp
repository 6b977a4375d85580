net pump current into the ota, filt swept with x at vmid
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/replica_amp.spice
.include $ROOT/spice/dump_follower.spice

XBIAS VDD 0 VDD IBIAS NB NC IBO IBB IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XPUMP VDD 0 DN DNB UP UPB X DMP_M REP_M PG_M
+ UP UPB DN DNB FILT DMP_A REP_A PG_A NB NC pump_pair
XRAM VDD 0 VDD REP_M X PG_M REP_M IB_RM replica_amp
XRAA VDD 0 VDD REP_A FILT PG_A REP_A IB_RA replica_amp
XDFM VDD 0 VDD VMID DMP_M DMP_M IB_FM dump_follower
XDFA VDD 0 VDD FILT DMP_A DMP_A IB_FA dump_follower
XCDM DMP_M 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDA DMP_A 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

VDD VDD 0 {vdd}

* pfd outputs held at up, then dn, then both, with 10 ns edges between
VUP UP 0 PWL(0 {vdd} 8m {vdd} 8.00001m 0 17m 0 17.00001m {vdd})
VUPB UPB 0 PWL(0 0 8m 0 8.00001m {vdd} 17m {vdd} 17.00001m 0)
VDN DN 0 PWL(0 0 8m 0 8.00001m {vdd})
VDNB DNB 0 PWL(0 {vdd} 8m {vdd} 8.00001m 0)

XIB IBIAS ibias_source

* ota and buffer biases terminated as in their own blocks
XTO IBO IBO 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB IBB IBB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPF IB_PFD IB_PFD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

VMID VMID 0 0.9
VX X 0 0.9

* filt ramps 0.1 v per ms, up in the up state, down in the dn state, up again with both.
* the ramp draws well under 1 na through the capacitance at filt.
VF FILT 0 PWL(0 0.5 1m 0.6 2m 0.7 3m 0.8 4m 0.9 5m 1.0 6m 1.1 7m 1.2 8m 1.3
+ 9m 1.3 10m 1.2 11m 1.1 12m 1.0 13m 0.9 14m 0.8 15m 0.7 16m 0.6 17m 0.5
+ 18m 0.5 19m 0.6 20m 0.7 21m 0.8 22m 0.9 23m 1.0 24m 1.1 25m 1.2 26m 1.3)

* a slow transient stands in for dc sweeps, because in hspice compatibility mode every dc
* point starts cold and needs gmin stepping, while each transient step starts from the last.
* gear, because the trapezoidal rule leaves the loops ringing after each state change at
* steps this long.
.options method=gear

.control
set noinit
save v(filt) i(vx) i(vf)
tran 1m 26m 0 1m
linearize
let net = abs(i(vx) + i(vf))
if length(net) = 27
  let up_peak = vecmax(net[0,8])
  let dn_peak = vecmax(net[9,17])
  let both_peak = vecmax(net[18,26])
  echo "state 10: net peak $&up_peak A"
  echo "state 01: net peak $&dn_peak A"
  echo "state 11: net peak $&both_peak A"
  let net_ua = 1e6 * vecmax(net)
  echo "net_ua = $&net_ua"
  set wr_singlescale
  set wr_vecnames
  wrdata pump_net.txt v(filt) i(vx) i(vf)
else
  let points = length(net)
  echo "expected 27 points, got $&points"
end
.endc
.end
