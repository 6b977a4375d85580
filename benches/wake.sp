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

* clock power of the co-simulated sequencer, which draws no supply current: twelve dfrtp clock pins at
* 0.041 pJ a cycle each in the kit's tt_025C_1v80 liberty, about 12.5 fF of switched capacitance, scaled
* with the supply
ISEQ VDD 0 {12 * 12.5f * vdd * (fnom + ref_offset)}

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
.ic v(xdut.xcore.filt)=0.9

* time-step setting: reltol, step cap, device bypass and the truncation factor (0: the 1 that ngspice sets with
* xspice devices); runs/wake_step.csv holds the convergence record
.param wake_reltol=2e-4
.param wake_cap=50p
.param wake_bypass=0
.param wake_trtol=0
.csparam wake_bypass={wake_bypass}
.csparam wake_trtol={wake_trtol}
.csparam wake_reltol={wake_reltol}
.csparam wake_cap={wake_cap}
.csparam fref={fnom + ref_offset}
.csparam tpd={tpd}
.csparam vdd={vdd}

.control
save v(vtune) v(ref) v(pd) v(xdut.xcore.up) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.dnb) v(xdut.preset) v(xdut.xcore.pg_m) v(xdut.xcore.pg_a) v(xdut.xcore.dmp_m) v(vmid) v(xdut.xcore.dmp_a) v(xdut.xcore.filt) v(xdut.xcore.nb) v(xdut.xcore.nc) i(vdd)
option reltol=$&wake_reltol
if wake_bypass > 0
  option bypass=1
end
if wake_trtol > 0
  set xtrtol = $&wake_trtol
end

* the run is stopped every 20 ns and ends once every average of vtune over a period between rising crossings of
* ref, the periods of tcl/wake_figures.tcl, has stayed within 1.7 mV of its target for 101 ns. The script asks
* 2 mV for 100 ns of the whole record. Averages taken here while the run is stopped differ from its averages of
* the finished record by up to 0.25 mV, hence the tighter bound.
let period = 1 / fref
let target = 0.5 + (16 * fref - 7.2e9) / 250e6
let half = vdd / 2
let edge = 0
let outside = tpd
let stop_at = tpd + 120n
* long enough for a lock at the 600 ns limit to hold for 101 ns
let tstop = 740n
stop when time > $&stop_at
tran 5p $&tstop 0 $&wake_cap
let running = 1
while running
  let last = time[length(time) - 1]
  let area = integ(v(vtune))

  * only where a whole period is in the record, so that no crossing is searched for in vain
  if edge = 0
    meas tran edge when v(ref)=$&half rise=1 from=$&tpd
  end
  meas tran area_edge find area at=$&edge
  while edge + 1.5 * period < last
    let from = edge + 0.5 * period
    meas tran next_edge when v(ref)=$&half rise=1 from=$&from
    meas tran area_next find area at=$&next_edge
    let period_avg = (area_next - area_edge) / (next_edge - edge)
    if abs(period_avg - target) > 1.7m
      let outside = next_edge
    end
    let edge = next_edge
    let area_edge = area_next
  end

  if edge - outside >= 101n
    let running = 0
  else
    if last >= tstop - 1p
      let running = 0
    else
      delete all
      let stop_at = last + 20n
      stop when time > $&stop_at
      resume
    end
  end
end

* supply over the last 46 whole periods, all locked
let supply_to = edge
let supply_from = supply_to - 46 * period
meas tran idd avg i(vdd) from=$&supply_from to=$&supply_to
let supply_ma = -idd * 1000
echo "supply_ma = $&supply_ma"
let record_ns = last * 1e9
echo "record_ns = $&record_ns"
let data_rows = length(time)
echo "data_rows = $&data_rows"
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata wake_lock.txt v(ref) v(pd) v(vtune) v(xdut.xcore.up) v(xdut.xcore.dn) v(xdut.xcore.upb) v(xdut.xcore.dnb)
wrdata wake_start.txt v(xdut.preset) v(xdut.xcore.pg_m) v(xdut.xcore.pg_a) v(xdut.xcore.dmp_m) v(vmid) v(xdut.xcore.dmp_a) v(xdut.xcore.filt) v(xdut.xcore.nb) v(xdut.xcore.nc)
.endc
.end
