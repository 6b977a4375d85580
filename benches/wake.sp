wake-up and lock of the whole loop
.include $ROOT/benches/fixtures.spice
.param ref_offset=5e6
* worst of eight start phases at tt_1v80_27 and ff_1v98_85, runs/phase_sweep_*.csv
.param start_phase=0.375
.param fnom=456.25e6
.param tpd=20n

.include $ROOT/spice/loop_filter.spice

XDUT VDD 0 REF FB PD IBIAS VMID VTUNE READY loop_filter

VDD VDD 0 {vdd}

* reference: 50 ohm source, 50 ps edges
VREF REFS 0 pulse(0 {vdd} 1n 50p 50p {0.5/(fnom + ref_offset) - 50p} {1/(fnom + ref_offset)})
RREF REFS REF 50

* the sequencer resets on the edge of pd, so pd is raised after time zero; released at tpd
VPD PDS 0 pwl(0 0 1n 0 {1n + 50p} {vdd} {tpd} {vdd} {tpd + 50p} 0)
RPD PDS PD 50

XIB IBIAS ibias_source

* vmid reference with its source resistance
VMIDS VMIDS 0 0.9
RMID VMIDS VMID 1k

XLOAD VTUNE vtune_load

* vco array and divide-by-16
.model vcodiv vco_divider fcenter={fnom + ref_offset} phase0={start_phase}
NVCO VTUNE FB VDD 0 vcodiv

* sequencer bridges: threshold at mid-supply, 300 ps clock-to-output of the flip-flops
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model wake_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"] delay=300p
* unknown sequencer outputs at time zero read as the power-down state
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
.model seq_preset dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=50p t_fall=50p)

* the default sparse solver takes about 30 % longer on this circuit
.options klu

* power-down held long: the preset has discharged C1 and holds FILT at VMID. The co-simulated sequencer's outputs
* start at 0, so without this the preset is open in the operating point and FILT floats.
.ic v(xdut.filt)=0.9

.control
save v(vtune) v(ref) v(pd) v(xdut.up) v(xdut.dn) v(xdut.upb) v(xdut.dnb) v(xdut.preset) v(xdut.pg_m) v(xdut.pg_a) v(xdut.dmp_m) v(vmid) v(xdut.dmp_a) v(xdut.filt) v(xdut.nb) v(xdut.nc) i(vdd)

* 1 ps of timing error moves the per-period average of VTUNE by 2.8 mV, and that average crosses the 2 mV
* bound at about 0.05 mV/ns, so the step stays at 10 ps. At 15 ps the steps no longer repeat from period to
* period, and the average wanders by 2 mV after lock.
tran 5p 680n 0 10p

* a lock up to 560 ns after the release still leaves 100 ns of locked record
meas tran idd avg i(vdd) from=580n to=680n
let supply_ma = -idd * 1000
echo "supply_ma = $&supply_ma"
set wr_singlescale
set wr_vecnames
wrdata wake_lock.txt v(ref) v(pd) v(vtune) v(xdut.up) v(xdut.dn) v(xdut.upb) v(xdut.dnb)
wrdata wake_start.txt v(xdut.preset) v(xdut.pg_m) v(xdut.pg_a) v(xdut.dmp_m) v(vmid) v(xdut.dmp_a) v(xdut.filt) v(xdut.nb) v(xdut.nc)
.endc
.end
