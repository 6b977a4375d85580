# lao-assisted-loopfilter

lao-assisted-loopfilter is a SKY130 hard macro that holds the phase-frequency detector, the charge pumps and the active loop filter of a divide-by-16 integer-N PLL for a portable EPR-on-a-chip spectrometer. The PLL tunes an injection-locked array of 7.2 to 7.4 GHz LC VCOs from a 450 to 462.5 MHz reference, and its tuning voltage VTUNE is also the demodulated EPR signal. Only 1.8 V devices of the kit are used, and the supply is 1.62 to 1.98 V.

The loop filter uses an assisted replica charge pump. A second pump, matched to the main pump, sits at the OTA output and delivers the main pump's charge there directly, so the OTA supplies only the mismatch between the two pumps. Each pump has its own replica-bias loop, which sets its PMOS source to its NMOS sink at the pump's own output voltage, and its own dump follower, which takes the idle currents away from the replica node.

```
                UP, DN    +-------------+   X
 REF --->+-----+--------->|  main pump  |---o-----------+---------------+
 FB  --->| PFD |          +-------------+   |           |               |
         +-----+--------->+-------------+   |           R1              C2
                          | assist pump |   |           |               |
                          +------+------+   |           C1              |
                                 |       +--v------+    |               |
                                 |       | -       |    |               |
                          VMID --|------>| +  OTA  |----o---------------+
                                 |       +---------+    | FILT
                                 +--------------------->o
                                                        |
                                                 +------v------+
                                                 | tune_buffer |---> VTUNE (6 pF)
                                                 +-------------+
 PD ---> and2b clock gate ---> wake_sequencer ---> BIAS_EN, PRESET, PUMP_EN, READY
 IBIAS ---> bias ---> NB, NC and a 10 uA leg for each amplifier
```

## Results

The figures below come from two runs of CI (`bash .ci/run` on clean clones, on 2026-12-21), with the pump core extracted from its layout (capacitance only, each device's fingers merged) and every other block as its schematic with junction areas and estimated wire loads. The wake rows come from the run on commit 9c0de64. The other rows come from the run on commit 7acb91b, which differs from it only in the PFD's reset ramp capacitor and in documents, and none of those benches holds the PFD but the standby bench, whose PFD is held in power-down. The real-number model is not built yet, so no figure here comes from the model.

| Row | Limit | tt_1v80_27 | Worst of the four corners |
|---|---|---|---|
| lock_typical | at most 600 ns | 348.9 ns (-5 MHz), 323.6 ns (+5 MHz) | (typical only) |
| lock | at most 600 ns | 348.9 ns | 348.9 ns at tt_1v80_27, -5 MHz |
| bias_startup_margin | at least 0 ns | 29.1 ns | 9.0 ns at ss_1v62_85, +5 MHz |
| supply_current | at most 6 mA | 5.90 mA | (typical only) |
| powerdown_current | at most 10 uA | (fast corner only) | 0.34 uA at ff_1v98_85 |
| pump_net_current, mean + 3 sigma of 30 samples | at most 75 uA | 26.5 uA | 30.3 uA at ss_1v62_m40 |
| input_noise at 100 kHz | at most 40 nV/rtHz | 25.0 | 29.0 at ff_1v98_85 |
| ota_phase_margin | at least 45 deg | 54.9 | 52.2 at ff_1v98_85 |
| buffer_phase_margin | at least 45 deg | 67.7 | 56.1 at ff_1v98_85 |
| replica_phase_margin | at least 45 deg | 81.9 | 67.9 at ff_1v98_85 |
| dump_phase_margin | at least 45 deg | 51.3 | 49.3 at ff_1v98_85 |
| core_net_current (signoff/pump_pair.toml), mean + 3 sigma of 30 samples | at most 75 uA | 33.0 uA | (CI samples tt_1v80_27 alone) |

Every transistor row is met at every corner on the extracted core. The rows still open are those of the model, the sequencer's bench and its flow, which are not built yet. They stand in signoff/pending, and CI prints that list.

The wake runs are made at the divider start phase 0.375, the worst of the sweeps at tt_1v80_27 and ff_1v98_85 on an earlier circuit (see Testbenches), and the sweeps have not been run again on this one. signoff's own table calls these figures "on the schematic" because every block but the pump core is a schematic. The netlists of the runs hold the core as extracted.

The stability bench now measures every loop by combined voltage and current injection (Design notes, "OTA margin read high by voltage injection"). It also prints the margin by voltage injection alone, and the table gives both for the circuit of commit 7acb91b, with the figures of the previous circuit by voltage injection (CI on ab1b2d5). Each entry is the lower of FILT at 0.5 and 1.3 V, and of the two pumps.

| Loop | Corner | Previous circuit, voltage injection | This circuit, voltage injection | This circuit, combined |
|---|---|---|---|---|
| OTA | tt_1v80_27 | 62.4 | 65.1 | 54.9 |
| OTA | worst | 61.2 (ss_1v62_85) | 62.9 (ff_1v98_85) | 52.2 (ff_1v98_85) |
| buffer | tt_1v80_27 | 69.3 | 69.2 | 67.7 |
| buffer | worst | 57.6 (ff_1v98_85) | 57.3 (ff_1v98_85) | 56.1 (ff_1v98_85) |
| replica | tt_1v80_27 | 64.8 | 83.4 | 81.9 |
| replica | worst | 55.9 (ff_1v98_85) | 69.1 (ff_1v98_85) | 67.9 (ff_1v98_85) |
| dump | tt_1v80_27 | 53.3 | 51.5 | 51.3 |
| dump | worst | 51.2 (ff_1v98_85) | 49.4 (ff_1v98_85) | 49.3 (ff_1v98_85) |

The wake bench also prints, for information, the PFD reset width (the mean time per locked period during which UP and DN are both high), the peak-to-peak VTUNE ripple over the locked periods and the line skew. No row holds them.

| Corner | Reference offset | Lock | Bias margin | Reset width | VTUNE ripple | Line skew | Supply current | Record | Data rows |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | -5 MHz | 348.87 ns | 31.57 ns | 226.5 ps | 109.98 mV | -12.3 ps | 5.88 mA | 480 ns | 71083 |
| tt_1v80_27 | +5 MHz | 323.55 ns | 29.11 ns | 209.2 ps | 33.54 mV | -23.9 ps | 5.90 mA | 460 ns | 65493 |
| ss_1v62_m40 | -5 MHz | 320.06 ns | 15.73 ns | 242.5 ps | 107.52 mV | -20.7 ps | 5.31 mA | 460 ns | 60826 |
| ss_1v62_m40 | +5 MHz | 280.19 ns | 13.27 ns | 233.0 ps | 25.80 mV | -40.4 ps | 5.31 mA | 420 ns | 56483 |
| ss_1v62_85 | -5 MHz | 340.00 ns | 11.41 ns | 202.4 ps | 38.68 mV | -17.8 ps | 5.54 mA | 480 ns | 58717 |
| ss_1v62_85 | +5 MHz | 308.37 ns | 9.02 ns | 188.4 ps | 21.74 mV | -37.7 ps | 5.55 mA | 440 ns | 54700 |
| ff_1v98_85 | -5 MHz | 346.65 ns | 22.64 ns | 225.0 ps | 92.86 mV | -18.0 ps | 6.31 mA | 480 ns | 74285 |
| ff_1v98_85 | +5 MHz | 299.70 ns | 20.10 ns | 212.9 ps | 32.16 mV | -11.3 ps | 6.35 mA | 440 ns | 64856 |

The reset width stays within the planned 150 to 250 ps at every corner. The line skew exceeds the 10 ps aim at every corner, the ripple exceeds the 20 mV aim at every corner, and the bias start-up margin falls below the 15 ns aim at the two slow corners. All three stand in signoff/pending, and the ripple's cause is traced in the Design notes ("Locked ripple"). The supply current at tt_1v80_27 includes about 0.12 mA of estimated sequencer clock power (see Testbenches) and leaves 0.10 mA to the limit, against 0.63 mA before the steering switches were widened.

The pfd bench prints the detector gain at each corner (`signoff sim signoff/loopfilter.toml pfd`, commit 9c0de64, run outside CI because no row reads it). The charge per period rises faster with the phase error than a 500 uA pump gives, 1.5 to 2.8 times, and most at the slow corners. Two effects multiply. The line pulses at the slow corners are not much wider than their own edges, so the difference of the UP and DN high times moves by more than 1 ps for each picosecond of phase error (width gain). The rest comes from the pump core, whose charge per picosecond of pulse-width difference grows where the steering gates drop most at mid-rail (finding 20), which is consistent with charge stored on SP and SN at each break. The balance is the phase offset at which the main pump delivers no net charge, where the loop would settle with the pump outputs at 0.9 V.

| Corner | Gain into X | Gain against 0.5 fC/ps | Sink and source current | Width gain | Reset width | Line skew | Balance |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.693 fC/ps | 1.39 | 531 and 536 uA | 1.28 | 221.7 ps | -14.3 ps | -9.4 ps |
| ss_1v62_m40 | 1.135 fC/ps | 2.27 | 505 and 506 uA | 1.49 | 244.9 ps | -25.5 ps | 35.2 ps |
| ss_1v62_85 | 1.419 fC/ps | 2.84 | 529 and 529 uA | 1.73 | 201.9 ps | -26.3 ps | 32.2 ps |
| ff_1v98_85 | 0.681 fC/ps | 1.36 | 539 and 543 uA | 1.17 | 224.6 ps | -13.6 ps | -6.0 ps |

The line skew exceeds the 10 ps aim at every corner, and it stands in signoff/pending.

## Simulation cost

CPU time of one run of each bench, and of the whole CI on this machine (8 cores).

| Item | Runs in CI | CPU each | How it was measured |
|---|---|---|---|
| wake, merged extracted core, reltol 1e-4, stopped once locked for 110 ns | 8 | about 20 min with eight runs on eight cores; 16 to 19 min with four runs sharing the machine; not measured alone | CI on 9c0de64: 189 CPU-minutes in all less about 30 for the other benches, over eight runs (an estimate); the cpu_s column of runs/wake_step.csv (GNU time around `signoff sim`), commit 08297fb |
| pump, 30 samples | 4 on the merged core (pump_net_current), 1 on the finger-by-finger core (core_net_current) | about 4 s a sample on the merged core, 8 s on the other | `signoff sim ... --samples 30 -j 2` at tt_1v80_27 on an earlier circuit (117 CPU-s) |
| stability, merged core, two AC runs a loop | 4 | 76 s at tt_1v80_27 | GNU time around `signoff sim ... stability --corner tt_1v80_27` on ca3ce8a, with CI sharing the machine |
| noise | 4 | 1 to 2 s | wall time of each ngspice run in CI |
| standby, merged core | 1, and 1 for the clock-gate fault | 3.3 min | GNU time around `signoff sim ... standby --corner ff_1v98_85` on ca3ce8a, with CI sharing the machine |
| pfd | none, no row reads it | about 2.5 min a corner (591 CPU-s for the four) | GNU time around `signoff sim ... pfd` at the four corners with two jobs, commit 9c0de64 |
| model parameters (block runs and the pfd deck) | none yet; the model and agreement benches will run them at every corner | 1.6 to 2.4 min a corner (127, 143 and 98 CPU-s at tt_1v80_27, ss_1v62_m40 and ff_1v98_85), of which the pfd deck is about three quarters | GNU time around `make model-params` on b6f68e5, tt_1v80_27 and ss_1v62_m40 together, then ff_1v98_85, with other work sharing the machine |
| drc, lvs and pex of the pump core, extraction and finger merge | 1, and 1 for the layout fault | about 0.5 min | signoff's run of signoff/pump_pair.toml |
| whole CI (`bash .ci/run` on a clean clone) | | 189 CPU-minutes, 32.8 min wall on 9c0de64; 200 CPU-minutes and 55 min wall on 7acb91b | GNU time around `bash .ci/run`; on 9c0de64 a pfd bench run of 10 CPU-minutes shared the machine for part of the run, on 7acb91b four wake runs of `make wake-step` shared it throughout and two wake runs at ss_1v62_85 ran their full 680 ns without locking |

The wake runs take about 160 of the 189 CPU-minutes, about 20 CPU-minutes each with eight on eight cores, so one wake run misses the 8 CPU-minute aim, and the whole CI is over the 150 CPU-minute goal though within 200. On a machine with 2 cores CI would take about 95 minutes, an estimate from its CPU time that has not been run. Once the model's work adds an agreement bench with one transistor wake run at each corner (about 80 CPU-minutes at today's cost), a model bench of a few CPU-minutes at each corner and a planted fault that reruns it at every corner (about 25 CPU-minutes together, an estimate), the whole CI would be about 295 CPU-minutes, over the 200 CPU-minute limit and over 120 minutes on 2 cores. The wake run's cost stands in signoff/pending (Design notes, "Lock figure and the time grid").

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the analog blocks, the PFD and the sequencer |
| REF | input | reference clock, 450 to 462.5 MHz, CMOS levels |
| FB | input | divided clock of the VCO array |
| PD | input | power-down, active high, asynchronous |
| IBIAS | input | 20 uA sunk by the macro; a series switch opens the pin in power-down |
| VMID | input | 0.9 V reference of the OTA, the main dump follower and the power-down preset; it draws only switch and gate current |
| VTUNE | output | buffered tuning voltage, 0.5 to 1.3 V into 6 pF |
| READY | output | high once the pumps run; not a lock indicator |

## Blocks

One subcircuit a file in spice/. The top level spice/loop_filter.spice holds the preset switches, the co-simulated sequencer with its clock gate and output buffers, and the estimated loads of the routes between blocks.

| Cell | Ports | Notes |
|---|---|---|
| pfd | VDD VSS INEN EN REF FB UP UPB DN DNB IB | two dynamic set stages with keepers, cleared by a timed reset (a 0.5 mA ramp from the 20 uA IB leg) that also gates both lines; each line and its complement from inverter chains of equal depth |
| pump_pair | VDD VSS, per pump SRC SRCB SNK SNKB OUT DMP REP PG, shared NB NC | both pumps and both 1:4 replica branches, identical halves; transmission-gate steering with lvt halves for mid-rail; drawn |
| replica_amp | VDD VSS EN INP INN OUT COMP IB | complementary input; Miller capacitor from COMP to OUT |
| dump_follower | VDD VSS EN INP INN OUT IB | complementary input, class-AB output |
| ota | VDD VSS EN INP INN OUT IB | current-mirror OTA, lvt NMOS input pair |
| tune_buffer | VDD VSS EN INP INN OUT IB | two-stage Miller amplifier, complementary input |
| bias | VDD VSS EN IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA IB_PFD | mirrors from IBIAS, gated by BIAS_EN |
| filter_network | X FILT VSS | R1 = 12.0 kOhm of res_high_po, C1 = 4.2 pF and C2 = 0.135 pF of cap_mim_m3_1, bottom plates on FILT, with the wire loads of X, FILT and the R1 to C1 node |

Four ports differ from the plan. The PFD has a second enable, INEN, because BIAS_EN ungates its inputs while PUMP_EN releases only its reset. The tuning buffer and the dump follower bring out their inverting input (INN), which the top level ties to the output, so that the stability testbench can break each loop at a gate. The replica amplifier brings out COMP, the far end of its compensation capacitor, which the top level ties to the replica node for the same reason.

The preset also differs from the plan. In power-down X and VTUNE are tied to VMID and FILT to X. Once BIAS_EN rises only the FILT to X switch stays closed until PRESET falls, so the enabled OTA holds FILT and X at VMID as a follower and the buffer drives VTUNE, and neither drives current into VMID (see Design notes).

## Layout

The pump core is drawn by layout/pump_pair.tcl in Magic from the kit's device generators, and `make layout` writes it to build/layout/pump_pair.gds. It is 81.4 by 71.9 um and uses metal1 to metal3, so metal4 and above are free over it.

![pump core](doc/pump_pair_layout.png)

Five rows are placed from top to bottom: PMOS sources, PMOS steering switches, NMOS steering switches, NMOS cascodes and NMOS sinks. Sources, cascodes and sinks are drawn as half units on one column pitch, and each row is a sequence followed by its mirror image, so main, assist and each replica branch share the row's centroid. Each cascode column drops straight to its sink. The switch rows are mirrored per pump: the main pump's switches sit on the left beside its buses and the assist pump's on the right. Each row has dummies at both ends and its own guard ring. Metal2 tracks run along the rows. Metal3 straps inside the core join SP, SN, OUT and the replica nets over their switches, and metal3 buses run at the sides. The four PFD line tracks run to the same points, so each line carries 48.9 to 49.0 fF of extracted wire. Every port is a labelled metal2 pin at the left or right edge, and VDD and VSS have a pin at both edges, which the top level must both connect.

Each pump path carries 2.4 to 4.3 Ohm of metal and vias from its rail to its output pin, with the conducting switch taken as a short, at the kit's nominal sheet resistances (metal1 and metal2 0.125 Ohm/sq, metal3 0.047 Ohm/sq, 4.5 Ohm a via1 cut, 3.41 Ohm a via2 cut, from sky130A.tech), and up to 7.8 Ohm at the high ends of those figures. These figures were computed from the drawn geometry of the full-width switch rows by a script that is not kept in the project. The core as built has lvt switches of half that width, and its metal3 straps over the source switches are 2.35 um wide instead of 4 um. Scaling that strap's share of the source path by the width ratio gives at most about 4.4 Ohm, an estimate. The script was not run again on the core as built.

The core's own wiring comes from its extraction (about 1.3 pF in all). The top level keeps only the loads of the routes outside the core: about 25 fF on each PFD line, which reaches one pin on each side, and 3 to 4 fF on PG, REP, DMP, NB and NC, whose blocks sit against the core.

The loop's configuration simulates the same extraction with each device's fingers merged into one transistor and the shorted dummies dropped (tcl/merge_fingers.tcl, run by `make build` on the netlist of `signoff extract`), which signoff compares with the schematic and with the capacitance that Magic finds. It holds 36 transistors instead of 214. signoff/pump_pair.toml judges the drawn core alone: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and the row core_net_current, the pump bench on the extracted core with 30 mismatch samples. The planted layout fault (tests/faults/assist_sink_finger.patch) draws one assist-pump sink unit at L = 0.8 um and must fail LVS.

## Sequence

PD high resets the sequencer (rtl/wake_sequencer.sv) at once: BIAS_EN, PUMP_EN and READY low, PRESET high. Its clock is REF gated by PD in a kit and2b cell, so it does not toggle in power-down. PD falling is synchronised to REF in two flip-flops. BIAS_EN then rises, starts the bias and every amplifier and ungates the PFD inputs. BIAS_WAIT cycles later (56) PRESET falls, RELEASE_WAIT cycles later (4) PUMP_EN releases the PFD reset, and READY follows one cycle later. In the testbenches the sequencer runs in Icarus through ngspice's d_cosim, with its clock, input and output bridges given explicit delays.

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| wake | transient of the whole macro from power-down release at reltol 1e-4 and a 50 ps step cap, stopped once locked for 110 ns (680 ns at most), REF offset +5 and -5 MHz from the 0.9 V preset, VCO array and divider in Verilog-A | lock_ns, bias_margin_ns, supply_ma, reset_ps, ripple_mv, skew_ps, wander_rms_mv, wander_max_mv |
| pump | FILT ramped 0.5 to 1.3 V at 0.1 V/ms in the UP, DN and both states, X at VMID, replica loops and dump followers closed, 30 mismatch samples | net_ua |
| noise | .noise of the OTA and of the buffer as followers at 0.5, 0.9 and 1.3 V | input_nv (ota_nv and buffer_nv) |
| stability | loop gain of the OTA in its network, the buffer with its load, both replica loops and both dump followers, FILT at 0.5 and 1.3 V, each by combined voltage and current injection at the amplifier's input gate | ota_pm_deg, buffer_pm_deg, replica_pm_deg, dump_pm_deg |
| standby | 200 ns with PD high, REF running at 462.5 MHz and IBIAS fed from a PMOS mirror, averaged over 46 whole REF periods | pd_ua |
| pfd | the PFD driving the extracted core at 456.25 MHz, replica loops and dump followers closed, X and FILT held at 0.9 V, FB offset by -40, -20, 0, 20 and 40 ps, then each input stopped in turn | gain_fc_per_ps, gain_ratio, pump_sink_ua, pump_source_ua, reset_ps, skew_ps (no row) |

Lock is taken from VTUNE averaged over each reference period: the time after PD falls from which every such average stays within 2 mV of 0.5 V + (16 fREF - 7.2 GHz)/(250 MHz/V). The deck checks the same averages every 20 ns of simulated time and stops once they have stayed within the bound for 110 ns. A lock that leaves less than 100 ns of locked record gives no figure, so a lock later than 560 ns after the release fails the row although the limit is 600 ns. The wander figures are the rms and the largest deviation of the averages from their target after lock. The supply current is averaged over the last 46 locked reference periods, and it carries an estimate of the clock power of the co-simulated sequencer, which draws no supply current of its own: twelve dfrtp clock pins at 0.041 pJ a cycle each from the kit's tt_025C_1v80 Liberty (about 12.5 fF of switched capacitance), scaled with the supply, about 0.12 mA at 1.8 V. The run starts from the state that a long power-down leaves, with FILT at the VMID level and C1 discharged (Design notes, "Wake start from a floating FILT"). tcl/wake_figures.tcl computes it, and the bias start-up margin, reset width, ripple and line skew, after each wake run. The line skew is the largest mean offset, over the locked periods, between an edge of UP or DN and the opposite edge of its complement, positive where the complement is late. The start-up margin is the time between the moment NB, NC, both PG nodes, both dump nodes (against their inputs) and FILT (against VMID) last moved by more than 5 mV and the fall of PRESET, less 10 ns that they must stay quiet. PRESET is taken rather than PUMP_EN because its release moves FILT by about 20 mV by design, and the dump follower of the assist pump tracks that step in the four cycles before the pumps start.

The time-step setting of the wake bench is recorded in runs/wake_step.csv, which `make wake-step` writes from wake runs at tt_1v80_27 and ss_1v62_m40 at both offsets for each setting in STEP_SETTINGS (name, reltol and step cap), with the lock, its distance from the reltol 1e-4 run on the same commit, the wander, the data rows and the CPU time of each run from GNU time. Runs of other commits stay in the file, so each row names its commit. See Design notes, "Lock figure and the time grid".

The pfd bench runs the PFD into the extracted core with the pump outputs held at 0.9 V. After 8 periods of settling it holds FB at each of five offsets from REF for 6 periods and integrates the charge into X and FILT over 3 of them, then stops FB and REF in turn to measure the sink and source currents. The detector gain is the least-squares slope of the charge per period against the offset, and gain_ratio compares it with the 0.5 fC/ps of a 500 uA pump. The reset width and the line skew are measured as in the wake bench, at zero offset.

The pump bench ramps FILT slowly in one transient rather than sweeping it at DC, because in the HSPICE compatibility mode of the sign-off runs every DC point starts cold and needs gmin stepping. The 27 points lie on the PWL corners of the ramp, at every 0.1 V, and match the DC sweep within 0.01 uA.

The lock time depends on the phase of the divider at release. `make phase-sweep CORNER=...` runs the wake bench at eight start phases and both offsets and records the lock times in runs/phase_sweep_CORNER.csv, then prints the worst phase over every record in runs/. runs/phase_sweep_tt_1v80_27.csv (lock from 217 to 329 ns) and runs/phase_sweep_ff_1v98_85.csv (214 to 380 ns) were made on commit a179cff with the merged extracted core, and the wake bench runs their worst phase, 0.375 of a divided period (ff_1v98_85, -5 MHz). The two sweeps took 417 CPU-minutes for 32 runs, with `make crossed` sharing the machine. In one run of the sweep at tt_1v80_27 (+5 MHz, phase 0.0) the figure script failed, because it was being edited while the simulation ran. The script as committed then was run again on the same waveforms, and the record was written from the sweep's output with that line replaced, by the procedures of tcl/phase_sweep.tcl.

## Crossed corners

`make crossed` runs the pump (30 samples), stability, noise and standby benches once, with the pump core extracted and its fingers merged as in the wake runs, at the crossings of process, supply, temperature and resistor and capacitor corner that the locked corners leave out, and writes runs/crossed_corners.csv. CI does not run them.

| Crossing | Process | Supply | Temperature | Res and cap | Net pump current | Input noise | Lowest phase margin | Power-down current |
|---|---|---|---|---|---|---|---|---|
| ss_1v62_m40_rclow | ss | 1.62 V | -40 C | low | 32.5 uA | 22.9 nV/rtHz | 54.2 deg (dump) | -0.05 uA |
| ff_1v62_85_rchigh | ff | 1.62 V | 85 C | high | 25.5 uA | 31.2 nV/rtHz | 56.2 deg (dump) | 1.55 uA |
| ff_1v62_85_rclow | ff | 1.62 V | 85 C | low | 25.4 uA | 31.3 nV/rtHz | 52.2 deg (dump) | 1.54 uA |
| ss_1v62_85_rclow | ss | 1.62 V | 85 C | low | 26.5 uA | 27.6 nV/rtHz | 52.4 deg (dump) | 0.07 uA |
| sf_1v62_m40 | sf | 1.62 V | -40 C | typical | 32.7 uA | 28.1 nV/rtHz | 54.0 deg (dump) | -0.07 uA |
| fs_1v62_m40 | fs | 1.62 V | -40 C | typical | 36.0 uA | 23.5 nV/rtHz | 55.1 deg (dump) | -0.07 uA |

These figures are of an earlier circuit. `make crossed` has not been run on the redrawn core, the present PFD or the present stability method. Every row is met at every crossing in the run of `make crossed` on commit a179cff (31 CPU-minutes, with the wake sweeps sharing the machine). The first run, on the schematic of every block, met every row but the input noise at sf, 1.62 V and -40 C, 53.1 nV/rtHz, where the OTA's input pair fell into triode because the slow PMOS diode loads took up its headroom (Design notes). The buffer's noise at ff, 1.62 V, 85 C with high resistors and capacitors was mended on the way (42.3 nV/rtHz in total before). The power-down figures at -40 C are a few tens of nA below zero. They do not change with the bench's IBIAS mirror fed from VDD, and the cause has not been found. The row is specified at ff_1v98_85 only. The OTA's DC gain at 1.3 V output falls to 33 to 41 dB at the 1.62 V corners and crossings against the 45 dB of the plan, which stands in signoff/pending.

## Model parameters

The real-number model takes its parameters from block runs at the corner that it models. `blocks::characterise` in tcl/model_blocks.tcl writes each deck of the table below into a folder, with the corner's header and netlist included after its title line, runs it in ngspice on one thread and writes the parameter file (one entry a line, tables as repeated names). The pump core is the merged extraction and every other block is its schematic, as in the sign-off benches. A failed run, an error in a log, a missing column or figure and a number that does not parse each stop it with an error. `make model-params CORNER=...` runs it once through a configuration of its own, build/model/params_CORNER.toml, which copies the include, library, cells and spice settings of signoff/loopfilter.toml and adds one command bench that no row reads. It writes model/params_CORNER.txt.

| Run | Deck | Parameters |
|---|---|---|
| filter network alone, ac from X and from FILT | benches/model/network.sp | r1, c1, c2, and the network's share of cx and cfilt |
| every block at X and FILT as in the loop, pumps idle, preset switches open, network left out, X and FILT held at 0.9 V, ac from each | benches/model/nodes.sp | the blocks' share of cx and cfilt, ota_gm, ota_pole, ota_pole2 |
| both pumps with their replica loops and dump followers, X and FILT ramped together at 50 mV per ms from 0 V to vdd in up, back to 0 V in dn and up again in both | benches/model/pump_sweep.sp | pump |
| OTA with the network, the buffer and the bias, in unity feedback at dc only, and 0.4 V steps at its input | benches/model/ota.sp | ota_gain, ota_isource, ota_isink, filt_min, filt_max |
| buffer as a follower into its load, ac and 0.8 V steps, then each rail | benches/model/buffer.sp | buffer_bw, buffer_slew, vtune_min, vtune_max |
| the noise bench | benches/noise.sp | noise_ota, noise_buffer |
| the pfd bench | benches/pfd.sp | pfd_reset, pfd_charge |

Capacitances are read at 1 MHz. R1 and C1 are separated exactly from the admittance between X and FILT at 3.16 MHz, near their own corner, once C1 + C2 is known from 10 Hz. The pump samples fall on breakpoints of the ramp, and of the samples held at a rail the latest is kept. The OTA's DC gain is taken at 10 Hz with FILT at 0.5, 0.9 and 1.3 V, and with the feedback set for 0 and 2 V, so that the table ends at the OTA's own output limits. Its poles are those of the gain from X to FILT with X as an ideal virtual ground: the transconductance from X into FILT held at 0.9 V, over the admittance at FILT of every block there and of the network. ota_pole is the -3 dB frequency of that gain, and ota_pole2 is the single pole that gives the transconductance's own phase lag at the frequency where the gain falls to 1 (714 MHz at tt_1v80_27). A direct ac run of the same circuit driven at X gave the same figures within 0.6 % in the pole and 0.2 % in the unity-gain frequency (tt_1v80_27, run once outside the characterisation). The current limits are the mean current into FILT held at 0.9 V over the last 50 ns of each 500 ns input step, both counted positive, and filt_min and filt_max are FILT over the same windows with FILT free. pfd_reset is the time per period during which UP and DN are both high in the settled window at zero offset, which is 3 to 4 % longer than the mean over the five offsets that the pfd bench prints. The buffer's slew rate is the lower of its rising and falling rates between 20 and 80 % of the step. The noise entries are the largest of the three levels of the noise bench.

ota.sp leaves out the pumps, replica amplifiers and dump followers, which draw no DC current at FILT while the pumps idle, because with them each operating point there cost 1.5 to 4 CPU-s. Their admittance at FILT comes from nodes.sp.

The figures below are from `make model-params` on commit b6f68e5. The pump currents are at 0.9 V. The slope and the balance of pfd_charge are its least-squares fit against the phase offset and the offset at which the fit gives no charge, and they agree with the pfd bench (Results).

| Parameter | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|
| r1 | 12.05 kOhm | 13.12 kOhm | 10.79 kOhm |
| c1, c2 | 4.195, 0.134 pF | 4.717, 0.153 pF | 3.703, 0.117 pF |
| cx, cfilt | 306, 411 fF | 320, 466 fF | 292, 389 fF |
| main pump sink (up) and source (dn) | 526.7, 526.8 uA | 502.1, 501.2 uA | 533.1, 533.3 uA |
| ota_gm | 3.65 mS | 4.31 mS | 2.82 mS |
| ota_gain at 0.5, 0.9, 1.3 V | 333, 305, 228 | 355, 306, 180 | 267, 268, 219 |
| ota_pole, ota_pole2 | 361 kHz, 461 MHz | 371 kHz, 486 MHz | 365 kHz, 498 MHz |
| ota_isource, ota_isink | 381, 341 uA | 271, 315 uA | 379, 342 uA |
| filt_min, filt_max | 0.00, 1.800 V | 0.00, 1.620 V | 0.00, 1.980 V |
| buffer_bw, buffer_slew | 454 MHz, 90 V/us | 532 MHz, 70 V/us | 336 MHz, 109 V/us |
| vtune_min, vtune_max | 10 mV, 1.796 V | 8 mV, 1.619 V | 24 mV, 1.958 V |
| pfd_reset | 229.2 ps | 255.2 ps | 231.5 ps |
| pfd_charge slope, balance | 0.693 fC/ps, -9.4 ps | 1.135 fC/ps, 35.2 ps | 0.681 fC/ps, -6.0 ps |
| noise_ota, noise_buffer | 18.3, 17.0 nV/rtHz | 17.2, 14.9 nV/rtHz | 21.4, 19.6 nV/rtHz |

## Use

The machine needs the sky130A PDK under $PDK_ROOT, ngspice with d_cosim and Icarus support, OpenVAF, Icarus Verilog, Magic, netgen, KLayout, Tcl with tcllib, and signoff, the sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make sim BENCH=wake` | the main job: builds the sequencer, the VCO model and the layout and runs the wake bench at tt_1v80_27 with the extracted core |
| `make sim BENCH=wake VIEW=schematic` | the same with the schematic of the core |
| `bash .ci/run` | installs the Debian packages it needs, builds everything and runs `make test`: the Tcl tests, then `signoff run` on each configuration in signoff/ |
| `make sim BENCH=wake CORNER=ss_1v62_m40` | one bench at one corner |
| `make sim BENCH=pump MC=1` | the pump bench with 30 mismatch samples |
| `make layout` | draws the pump core into build/layout |
| `make lvs` | DRC, LVS and extraction of the pump core through signoff |
| `make layout-png` | the picture doc/pump_pair_layout.png, through KLayout |
| `make phase-sweep CORNER=tt_1v80_27` | the start-phase sweep |
| `make crossed` | the crossed corners |
| `make model-params CORNER=tt_1v80_27` | the block runs of the loop model at one corner, model/params_CORNER.txt |
| `make wake-step JOBS=4` | the time-step record of the wake bench, runs/wake_step.csv (GNU time measures each run) |
| `signoff sim signoff/loopfilter.toml pfd --corner tt_1v80_27` | the pfd bench at one corner |
| `make test` | the Tcl tests and the sign-off |

`make model`, `make seq` and `make datasheet` are not built yet and fail with a message.

## References

- A VCO-based EPR-on-a-chip sensor with an injection-locked VCO array and a high-bandwidth PLL, Section III.B (the assisted replica charge pump).
- T. Yalcin and G. Boero, Single-chip detector for electron spin resonance spectroscopy, Review of Scientific Instruments, 2008, Sections II and IV.
