bandwidth, slew rate and output range of the tuning buffer with its load
.include $ROOT/benches/fixtures.spice

XBIAS VDD 0 VDD IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD bias
XBUF VDD 0 VDD BIN VTUNE VTUNE IB_BUF tune_buffer
XLOAD VTUNE vtune_load
CWT VTUNE 0 60f

* other bias legs terminated as in their blocks
XTO IB_OTA IB_OTA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRM IB_RM IB_RM 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRA IB_RA IB_RA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTFM IB_FM IB_FM 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTFA IB_FA IB_FA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPF IB_PFD IB_PFD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

VDD VDD 0 {vdd}
XIB IBIAS ibias_source

* input steps of 50 ps: 0.5 to 1.3 V and back, then to each rail
VIN BIN 0 dc 0.9 ac 1 PWL(0 0.9 20n 0.9 20.05n 0.5 100n 0.5 100.05n 1.3 200n 1.3 200.05n 0.5
+ 300n 0.5 300.05n 0 400n 0 400.05n {vdd} 500n {vdd})

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
wrdata buffer_ac.txt v(vtune)
tran 10p 500n 0 200p
wrdata buffer_step.txt v(bin) v(vtune)
.endc
.end
