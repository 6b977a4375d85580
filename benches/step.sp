closed-loop step of the locked loop: a small reference step read as the loop gain
.include $ROOT/benches/fixtures.spice
* lock point 0.4 MHz inside the tuning range; the step goes out to its end, 1.3 V or 0.5 V on VTUNE
.param ref_offset=5.85e6
.param ref_step={ref_offset > 0 ? 0.4e6 : -0.4e6}
.param fnom=456.25e6
.param f1={fnom + ref_offset}
.param f2={f1 + ref_step}
* whole periods from the first edge to the step, and the record after it
.param settle_periods=160
.param first_edge=1n
.param step_at={first_edge + settle_periods / f1}
.param record=262n
* fb this much after ref at the start, within 30 ps of each corner's balance (-7 to +11 ps); the loop
* settles it before the step, which the figure script checks
.param start_lag=20p
.param vtune0={0.5 + (16 * f1 - 7.2e9) / 250e6}

.include $ROOT/spice/loop_filter.spice

* the analog loop with the sequencer's locked outputs: bias on, preset open, pumps enabled after the operating
* point, which holds the pfd in reset
XDUT VDD 0 REF FB IBIAS VMID VTUNE VDD 0 EN 0 VDD loop_core
VEN EN 0 pwl(0 0 0.5n 0 0.55n {vdd})

VDD VDD 0 {vdd}

* reference: f1 for settle_periods pulses, then f2 from the next rising edge, 50 ohm and 50 ps edges
VREF1 REFS REFT pulse(0 {vdd} {first_edge} 50p 50p {0.5 / f1 - 50p} {1 / f1} {settle_periods})
VREF2 REFT 0 pulse(0 {vdd} {step_at} 50p 50p {0.5 / f2 - 50p} {1 / f2})
RREF REFS REF 50

XIB IBIAS ibias_source

VMIDS VMIDS 0 0.9
RMID VMIDS VMID 1k

XLOAD VTUNE vtune_load

* vco array and divide-by-16 at f1, its rising edges start_lag after those of ref
.model vcodiv vco_divider fcenter={f1} phase0={1 - (f1 * (first_edge + 25p + start_lag) - floor(f1 * (first_edge + 25p + start_lag)))}
NVCO VTUNE FB VDD 0 vcodiv

.options klu

* the locked state: network discharged to X at VMID, FILT and VTUNE at the tuning voltage of f1
.ic v(xdut.x)=0.9 v(xdut.xnet.nz)=0.9 v(xdut.filt)={vtune0} v(vtune)={vtune0}

* time-step setting: at ss_1v62_85 and the 1.3 V end the margin reads 54.90, 53.35, 53.05 and 52.94 deg at reltol
* 2e-4, 1e-4, 5e-5 and 2.5e-5
.param step_reltol=1e-4
.param step_cap=50p
.param step_trtol=1
.csparam step_reltol={step_reltol}
.csparam step_trtol={step_trtol}
.csparam step_cap={step_cap}
.csparam step_at={step_at}
.csparam tstop={step_at + record}

.control
save v(vtune) v(ref)
option reltol=$&step_reltol
option trtol=$&step_trtol
tran 5p $&tstop 0 $&step_cap
let step_ns = step_at * 1e9
echo "step_ns = $&step_ns"
let data_rows = length(time)
echo "data_rows = $&data_rows"
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata step_vtune.txt v(ref) v(vtune)
.endc
.end
