net pump current into the ota, filt swept with x at vmid
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/replica_amp.spice
.include $ROOT/spice/dump_follower.spice
.param up=1
.param dn=0

XBIAS VDD 0 VDD IBIAS NB NC IBO IBB IB_RM IB_RA IB_FM IB_FA bias
XPUMP VDD 0 DN DNB UP UPB X DMP_M REP_M PG_M
+ UP UPB DN DNB FILT DMP_A REP_A PG_A NB NC pump_pair
XRAM VDD 0 VDD REP_M X PG_M REP_M IB_RM replica_amp
XRAA VDD 0 VDD REP_A FILT PG_A REP_A IB_RA replica_amp
XDFM VDD 0 VDD VMID DMP_M DMP_M IB_FM dump_follower
XDFA VDD 0 VDD FILT DMP_A DMP_A IB_FA dump_follower
XCDM DMP_M 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDA DMP_A 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

VDD VDD 0 {vdd}

* pfd outputs held at the state under test
VUP UP 0 {vdd * up}
VUPB UPB 0 {vdd * (1 - up)}
VDN DN 0 {vdd * dn}
VDNB DNB 0 {vdd * (1 - dn)}

XIB IBIAS ibias_source

* ota and buffer biases terminated as in their own blocks
XTO IBO IBO 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB IBB IBB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

VMID VMID 0 0.9
VX X 0 0.9
VF FILT 0 0.9

.control
let worst = 0
foreach state 10 01 11
  if $state eq 10
    alterparam up=1
    alterparam dn=0
  end
  if $state eq 01
    alterparam up=0
    alterparam dn=1
  end
  if $state eq 11
    alterparam up=1
    alterparam dn=1
  end
  reset
  dc vf 0.5 1.3 0.1
  let net = abs(i(vx) + i(vf))
  let peak = vecmax(net)
  echo "state $state: net peak $&peak A"
  if peak > worst
    let worst = peak
  end
  destroy all
end
let net_ua = worst * 1e6
echo "net_ua = $&net_ua"
.endc
.end
