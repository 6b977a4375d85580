power-down current with the reference running
.include $ROOT/benches/fixtures.spice
.param fref=462.5e6

.include $ROOT/spice/loop_filter.spice

XDUT VDD 0 REF FB PD IBIAS VMID VTUNE READY loop_filter

VDD VDD 0 {vdd}

VREF REFS 0 pulse(0 {vdd} 1n 50p 50p {0.5/fref - 50p} {1/fref})
RREF REFS REF 50
* the sequencer resets on the edge of pd, so pd is raised after time zero
VPD PDS 0 pwl(0 0 1n 0 {1n + 50p} {vdd})
RPD PDS PD 50

XIB IBIAS ibias_source

VMIDS VMIDS 0 0.9
RMID VMIDS VMID 1k

XLOAD VTUNE vtune_load

* the array keeps running on the preset voltage
.model vcodiv vco_divider fcenter={fref}
NVCO VTUNE FB VDD 0 vcodiv

.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model wake_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"] delay=300p
* unknown sequencer outputs at time zero read as the power-down state
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
.model seq_preset dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=50p t_fall=50p)

.csparam fref={fref}

.control
save i(vdd) v(xdut.sck) v(ready)
tran 10p 200n 0 20p
* a whole number of reference periods, so every rising edge's charge has its falling one
let from = 100n
let to = from + 46 / fref
meas tran idd avg i(vdd) from=$&from to=$&to
let pd_ua = -idd * 1e6
echo "pd_ua = $&pd_ua"
.endc
.end
