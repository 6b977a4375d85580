detector gain, reset width and line skew of the pfd on the pump core
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/replica_amp.spice
.include $ROOT/spice/dump_follower.spice
.param fnom=456.25e6
.param period={1/fnom}
.param first_edge=1n

* the first window also settles the bias, replica and dump loops from the operating point
.param warm_periods=4
.param window_periods=6
.param offset1=-40p offset2=-20p offset3=0 offset4=20p offset5=40p

* every window starts three quarters into a period, where both inputs are low at any offset
.param window1={first_edge + (warm_periods + window_periods + 0.75) * period}
.param window2={window1 + window_periods * period}
.param window3={window2 + window_periods * period}
.param window4={window3 + window_periods * period}
.param hold_up={window4 + window_periods * period}
.param hold_dn={hold_up + window_periods * period}
* 0 ends the run after the offset windows, without the held lines
.param holds=1
.csparam stop={holds > 0.5 ? hold_dn + (window_periods + 0.3) * period : hold_up + 0.3 * period}

XBIAS VDD 0 VDD IBIAS NB NC IBO IBB IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XPFD VDD 0 VDD EN REF FB UP UPB DN DNB IB_PFD pfd
XPUMP VDD 0 DN DNB UP UPB X DMP_M REP_M PG_M
+ UP UPB DN DNB FILT DMP_A REP_A PG_A NB NC pump_pair
XRAM VDD 0 VDD REP_M X PG_M REP_M IB_RM replica_amp
XRAA VDD 0 VDD REP_A FILT PG_A REP_A IB_RA replica_amp
XDFM VDD 0 VDD VMID DMP_M DMP_M IB_FM dump_follower
XDFA VDD 0 VDD FILT DMP_A DMP_A IB_FA dump_follower
XCDM DMP_M 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDA DMP_A 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ota and buffer biases terminated as in their own blocks
XTO IBO IBO 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB IBB IBB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* route loads as in loop_filter
CWU UP 0 25f
CWUB UPB 0 25f
CWD DN 0 25f
CWDB DNB 0 25f
CWGM PG_M 0 3f
CWGA PG_A 0 3f
CWRM REP_M 0 4f
CWRA REP_A 0 4f
CWDM DMP_M 0 4f
CWDA DMP_A 0 4f
CWNB NB 0 3f
CWNC NC 0 3f
CWR REF 0 20f
CWB FB 0 20f

VDD VDD 0 {vdd}
VMID VMID 0 0.9
VX X 0 0.9
VF FILT 0 0.9
XIB IBIAS ibias_source

* the reset is held in the operating point, whose dynamic state nodes would otherwise sit at mid-supply
VEN EN 0 pwl(0 0 0.5n 0 0.55n {vdd})

* reference and feedback: 50 ohm sources, 50 ps edges, fb late by the window's offset
VR R 0 pulse(0 {vdd} {first_edge} 50p 50p {0.5 * period - 50p} {period})
VF1 F1 0 pulse(0 {vdd} {first_edge + offset1} 50p 50p {0.5 * period - 50p} {period})
VF2 F2 0 pulse(0 {vdd} {first_edge + offset2} 50p 50p {0.5 * period - 50p} {period})
VF3 F3 0 pulse(0 {vdd} {first_edge + offset3} 50p 50p {0.5 * period - 50p} {period})
VF4 F4 0 pulse(0 {vdd} {first_edge + offset4} 50p 50p {0.5 * period - 50p} {period})
VF5 F5 0 pulse(0 {vdd} {first_edge + offset5} 50p 50p {0.5 * period - 50p} {period})

* windows at each offset, then fb stopped (up held), then ref stopped (dn held)
BREF REFS 0 V = time < {hold_dn} ? v(r) : 0
BFB FBS 0 V = time < {window1} ? v(f1) : time < {window2} ? v(f2) : time < {window3} ? v(f3) :
+ time < {window4} ? v(f4) : time < {hold_up} ? v(f5) : time < {hold_dn} ? 0 : v(f3)
RREF REFS REF 50
RFB FBS FB 50

* klu: about 15 % less cpu than the default solver here
.options klu

.control
save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vx) i(vf)
tran 5p $&stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata pfd_lines.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vx) i(vf)
.endc
.end
