triangular reference chirp of the locked loop: the linearity of the tuning voltage on transistors
.include $ROOT/benches/fixtures.spice
* locked at the centre of the range, then a 500 kHz triangle from 450 to 462.5 MHz: down first to the 0.5 V
* apex, then a rising and a falling ramp of 1 us each, which the figure script reads
.param fnom=456.25e6
.param ramp=1u
.param lead=100n
.param apex={lead + 0.5 * ramp}
.param tstop={apex + 2 * ramp}

.include $ROOT/spice/loop_filter.spice

* the analog loop with the sequencer's locked outputs: bias on, preset open, pumps enabled after the operating
* point, which holds the pfd in reset
XDUT VDD 0 REF FB IBIAS VMID VTUNE VDD 0 EN 0 VDD loop_core
VEN EN 0 pwl(0 0 0.5n 0 0.55n {vdd})

VDD VDD 0 {vdd}

* reference from a copy of the array model: its tuning input follows the tuning voltage that each reference
* frequency asks, so the triangle is exact in frequency; 50 ohm and about 50 ps edges
VTRI TRI 0 pwl(0 0.9 {lead} 0.9 {apex} 0.5 {apex + ramp} 1.3 {tstop} 0.5)
.model refgen vco_divider fcenter={fnom} phase0=0.75 sharp=30 rout=50
NREF TRI REF VDD 0 refgen

XIB IBIAS ibias_source

VMIDS VMIDS 0 0.9
RMID VMIDS VMID 1k

XLOAD VTUNE vtune_load

* vco array and divide-by-16 in phase with the reference at the start
.model vcodiv vco_divider fcenter={fnom} phase0=0.75
NVCO VTUNE FB VDD 0 vcodiv

.options klu

* the locked state at the centre: network discharged to X at VMID, FILT and VTUNE at 0.9 V
.ic v(xdut.x)=0.9 v(xdut.xnet.nz)=0.9 v(xdut.filt)=0.9 v(vtune)=0.9

* time-step setting: at ff_1v98_85 the ramp from 0.5 V reads 0.711 % at reltol 2e-4 and 0.698 % at 1e-4
.param chirp_reltol=2e-4
.param chirp_cap=50p
.param chirp_trtol=1
.csparam chirp_reltol={chirp_reltol}
.csparam chirp_trtol={chirp_trtol}
.csparam chirp_cap={chirp_cap}
.csparam apex={apex}
.csparam ramp={ramp}
.csparam tstop={tstop}

.control
save v(vtune) v(ref)
option reltol=$&chirp_reltol
option trtol=$&chirp_trtol
tran 5p $&tstop 0 $&chirp_cap
let apex_ns = apex * 1e9
echo "apex_ns = $&apex_ns"
let ramp_ns = ramp * 1e9
echo "ramp_ns = $&ramp_ns"
let data_rows = length(time)
echo "data_rows = $&data_rows"
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata chirp_vtune.txt v(ref) v(vtune)
.endc
.end
