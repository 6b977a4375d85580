dc gain, output current and output range of the ota in its network
.include $ROOT/benches/fixtures.spice
.param level=0.9
.param hold=1e12

* the pumps, replica amplifiers and dump followers draw no dc current at filt while the pumps idle, so they
* are left out here; their admittance at filt comes from nodes.sp
XBIAS VDD 0 VDD IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XOTA VDD 0 VDD INP X FILT IB_OTA ota
XNET X FILT 0 filter_network
XBUF VDD 0 VDD FILT VTUNE VTUNE IB_BUF tune_buffer
XLOAD VTUNE vtune_load
CWT VTUNE 0 60f

* other bias legs terminated as in their blocks
XTRM IB_RM IB_RM 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRA IB_RA IB_RA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTFM IB_FM IB_FM 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTFA IB_FA IB_FA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPF IB_PFD IB_PFD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

VDD VDD 0 {vdd}
XIB IBIAS ibias_source

* vmid carries the ac drive and the large steps: 0.4 V down at 100 ns, 0.4 V up at 600 ns
VINP INP 0 dc 0.9 ac 1 PWL(0 0.9 100n 0.9 100.05n 0.5 600n 0.5 600.05n 1.3 1100n 1.3)

* unity feedback at dc only: the inductor holds x at filt + 0.9 V - level, and the capacitor holds x for ac
* and through the steps
VSH XS FILT dc {0.9 - level}
LDC XS X 1e6
CAC X 0 1

* filt held at 0.9 V for the output current, through a resistance of 1 mohm or 1 tohm
RHOLD FILT FH {hold}
VHOLD FH 0 0.9

.control
set wr_singlescale
set wr_vecnames

* dc gain at each level, from 0.5 to 1.3 V, closer steps where the output devices leave saturation, and out to
* both rails
let levels = vector(7)
let outputs = vector(7)
let gains = vector(7)
let index = 0
foreach level 0 0.3 0.5 0.9 1.3 1.5 2
  alterparam level = $level
  reset
  op
  let const.outputs[const.index] = v(filt)
  ac lin 1 10 10
  let const.gains[const.index] = mag(v(filt))
  let const.levels[const.index] = $level
  let const.index = const.index + 1
end
setplot new
let level = const.levels
let filt = const.outputs
let gain = const.gains
setscale level
wrdata ota_gain.txt filt gain

* output current into filt held at 0.9 V, then the output range with filt free
alterparam level = 0.9
alterparam hold = 1e-3
reset
tran 50p 1100n 0 1n
wrdata ota_hold.txt v(inp) i(vhold)
alterparam hold = 1e12
reset
tran 50p 1100n 0 1n
wrdata ota_free.txt v(inp) v(filt)
.endc
.end
