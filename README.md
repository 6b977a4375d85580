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

The rows below come from CI on commit c4ace31 (`bash .ci/run` on a clean clone, 2026-12-23, exit 0, loopfilter SIGNOFF OPEN with 23 of 24 rows met and model_agreement open, pump_pair SIGNOFF PASS, every planted fault caught), with the pump core extracted from its layout (capacitance only, each device's fingers merged) and every other block as its schematic with junction areas and estimated wire loads. signoff's own table calls every figure "on the schematic" because every block but the pump core is a schematic, and the netlists of the runs hold the core as extracted. The model's rows take the detector gain of the pfd bench, which holds X and FILT; the step and chirp benches read the loop's own gain on transistors.

| Row | Limit | tt_1v80_27 | Worst of the four corners | View |
|---|---|---|---|---|
| lock_typical | at most 600 ns | 360.0 ns (-5 MHz), 347.4 ns (+5 MHz) | (typical only) | extracted core |
| lock | at most 600 ns | 360.0 ns | 433.1 ns at ff_1v98_85, -5 MHz | extracted core |
| lock_fast_cold | at most 600 ns | (ff_1v98_85 at -40 C only) | 440.6 ns at +5 MHz, phase 0.625 | extracted core |
| bias_startup_margin | at least 0 ns | 37.8 ns | 16.9 ns at ss_1v62_85, +5 MHz | extracted core |
| supply_current | at most 6 mA | 5.94 mA | (typical only) | extracted core |
| powerdown_current | at most 10 uA | (fast corner only) | 0.35 uA at ff_1v98_85 | extracted core |
| pump_net_current, mean + 3 sigma of 30 samples | at most 75 uA | 26.5 uA | 30.3 uA at ss_1v62_m40 | extracted core |
| input_noise at 100 kHz | at most 40 nV/rtHz | 25.0 | 29.0 at ff_1v98_85 | schematic |
| ota_phase_margin | at least 45 deg | 54.6 | 50.3 at ff_1v98_85 | extracted core |
| buffer_phase_margin | at least 45 deg | 69.3 | 57.9 at ff_1v98_85 | extracted core |
| replica_phase_margin | at least 45 deg | 81.8 | 67.9 at ff_1v98_85 | extracted core |
| dump_phase_margin | at least 45 deg | 51.4 | 49.3 at ff_1v98_85 | extracted core |
| loop_bandwidth | at least 12 MHz | 17.5 MHz | 16.6 MHz at ff_1v98_85; missed by the circuit at 450.4 MHz at ff_1v98_85, 10.05 MHz (12.27 MHz at tt_1v80_27; step bench, runs/step_margin.csv) | model (held-output gain); step bench on the extracted core |
| loop_phase_margin | at least 50 deg | 63.1 deg | 60.0 deg at ff_1v98_85 | model (held-output gain) |
| loop_margin_in_situ | at least 50 deg | (ss_1v62_85 only in CI; 58.95 deg in runs/step_margin.csv) | 52.0 deg at ss_1v62_85, 462.1 MHz | extracted core |
| chirp_linearity | at most 1 % | 0.51 % | 0.51 % at tt_1v80_27 | model (held-output gain, with which the model's loop is faster than the circuit's at tt_1v80_27 and ff_1v98_85); met by the circuit at every corner, 0.711 % at ff_1v98_85 on the ramp from 0.5 V (chirp bench, runs/chirp_circuit.csv) |
| chirp_in_situ | at most 1 % | 0.680 % | 0.711 % at ff_1v98_85 (tt_1v80_27 and ff_1v98_85 in CI; 0.387 to 0.711 % at the four corners in runs/chirp_circuit.csv) | extracted core |
| loop_bandwidth_stretch, chirp_linearity_stretch | at least 20 MHz, at most 0.3 % | 17.5 MHz, 0.51 % | 16.6 MHz at ff_1v98_85, 0.51 % at tt_1v80_27 (both missed) | model |
| tune_noise_estimate at 100 kHz | (printed) | 0.052 nV/rtHz | 0.052 nV/rtHz at tt_1v80_27 | model, an estimate |
| model_agreement | at most 15 % | not run in CI | met in the model bench's lock against the wake bench's, 12.3 % at ff_1v98_85 (see below) | model against extracted core |
| sequencer_bench_failures, sequencer_bench_checks | 0 failures, at least 20 checks | 0 of 555 | (one run) | RTL and model |
| sequencer_reset_unknowns | 0 | 0 | (one run) | RTL |
| sequencer_setup_slack, sequencer_hold_slack | at least 0 ns | 0.094 ns (slow corner), 0.207 ns (fast corner) | (the flow's corners) | OpenROAD flow |
| sequencer_route_violations | 0 | 0 | (one run) | OpenROAD flow |
| core_net_current (signoff/pump_pair.toml), mean + 3 sigma of 30 samples | at most 75 uA | 33.0 uA | (CI samples tt_1v80_27 alone) | extracted core |

Every row that CI runs is met at every corner, the model's rows on the held-output detector gain of the pfd bench. loop_bandwidth is missed by the circuit at ff_1v98_85, where the loop's own gain is lowest (signoff/pending, loop_gain_in_situ; the datasheet, "Curves"). chirp_linearity is met by the circuit at every corner (row chirp_in_situ and runs/chirp_circuit.csv). The feedback network was sized first for the detector gain that the pfd deck measures (Design notes, "Network for the measured detector gain") and then for the loop's own detector gain at the fast corners, where the lock at -40 C came late (Design notes, "Late lock at fast transistors and -40 C"). The PFD's reset ramp was then widened so that the detector gives 0.64 to 0.82 fC/ps over the corners, and R1 raised to 6.8 kOhm, for the loop's own margin at ss_1v62_85 (Design notes, "Loop margin of the circuit at ss_1v62_85"), and C1 lowered for the settling of the circuit's chirp at ff_1v98_85 (Design notes, "Chirp of the circuit at ff_1v98_85"). The network is R1 = 6.8 kOhm, C1 = 8.4 pF, C2 = 0.23 pF, CF = 0.3 pF and CX = 0.49 pF. These steps cost the stretch rows, which gate nothing.

model_agreement is read from the agreement bench, which runs outside CI and has not been run on the present circuit. The model bench prints the model's lock in the wake bench's case, -5 MHz and start phase 0.375, and in the same CI run the model and the transistors give 359.95 and 359.95 ns at tt_1v80_27 (0.0 % apart), 406.48 and 402.05 ns at ss_1v62_m40 (1.1 %), 410.92 and 402.05 ns at ss_1v62_85 (2.2 %) and 379.89 and 433.08 ns at ff_1v98_85 (12.3 %), so the row is met in that comparison at every corner, but the agreement bench itself has not been run on this circuit. The row stands in signoff/pending with these figures; on an earlier network the agreement bench gave 1.88 to 13.8 % (runs/agreement.csv, commit 3d8b042).

loop_bandwidth and loop_phase_margin are met on the model's detector gain, which the pfd bench measures with X and FILT held. The step bench reads the locked loop on transistors (`make step-sweep` on bdfe883, runs/step_margin.csv): a closed-loop bandwidth at 450.4 MHz of 12.27 MHz at tt_1v80_27 and 10.05 MHz at ff_1v98_85, the latter below the 12 MHz of loop_bandwidth, and 15.33 and 12.98 MHz at 462.1 MHz, with a margin of 51.96 to 60.74 deg over the four corners (signoff/pending, loop_gain_in_situ; the datasheet, "Curves"; Design notes, "Detector charge in the loop").

CI took 128 CPU-minutes and 47 minutes of wall time on 02c9b69 (GNU time around `bash .ci/run` on a clean clone, 7608 s user and 89 s system, nothing else on the machine), and 107 CPU-minutes and 49 minutes on c4ace31, the run of the table above, with the 34 wake runs of `make phase-sweep-cold` sharing the machine's eight cores for its first 45 minutes; why the run alone took more CPU time has not been looked into. Each ran nine wake runs, two step runs, two chirp runs, the model bench at four corners and again under the R1 fault, and the other benches. On c54a479, before the chirp bench, it took 77 CPU-minutes and 25 minutes with nothing else on the machine. Earlier runs of less work took 131 to 152 CPU-minutes (bd53825, 0046097 and 4681d61), and why they took more has not been looked into. signoff runs at most four jobs at once (Makefile, SIGNOFF_JOBS), because the same wake deck took 1.65 times its CPU time alone with eight runs at once on this machine's eight cores.

The wake runs are made at the divider start phase 0.375, the worst of the transistor sweeps at tt_1v80_27 and ff_1v98_85 on an earlier circuit. The row lock_fast_cold runs the wake bench once more at the transistors and passives of ff_1v98_85 at -40 C, +5 MHz and start phase 0.625, a crossing that the four corners leave out, and `make phase-sweep-cold` locks every start phase there within 497.34 ns (runs/phase_sweep_ff_1v98_85_m40.csv, on bdfe883). The model's sweep of every corner (runs/model_phases.csv) is discussed under Model.

The datasheet, which `make datasheet` writes into doc/ from the last signoff run and whose first line names that run, gives every row with its typical and worst figure and the netlist that it comes from, the wake-up figures at every corner (reset width, ripple, line skew and supply current) and the main curves. It also holds the detector gain of the pfd bench, the stability by both injection methods, the crossed corners and the simulation cost, each with the run that it comes from.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the analog blocks, the PFD and the sequencer |
| REF | input | reference clock, 450 to 462.5 MHz, CMOS levels |
| FB | input | divided clock of the VCO array |
| PD | input | power-down, active high, asynchronous. PD must be high while the supply comes up, or be raised once after it, because the sequencer has no power-on reset. |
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
| filter_network | X FILT VSS | R1 = 6.8 kOhm of res_high_po, C1 = 8.4 pF and C2 = 0.23 pF of cap_mim_m3_1, bottom plates on FILT, CF = 0.3 pF from FILT to VSS and CX = 0.49 pF from X to VSS, with the wire loads of X, FILT and the R1 to C1 node |

The PFD has a second enable, INEN, because BIAS_EN ungates its inputs while PUMP_EN releases only its reset. The tuning buffer and the dump follower bring out their inverting input (INN), and the replica amplifier the far end of its compensation capacitor (COMP), which the top level ties back, so that the stability testbench can break each loop at a gate. In power-down X and VTUNE are tied to VMID and FILT to X, and once BIAS_EN rises only the FILT to X switch stays closed until PRESET falls, so the enabled OTA holds FILT and X at VMID as a follower (see Design notes).

## Layout

The pump core is drawn by layout/pump_pair.tcl in Magic from the kit's device generators, and `make layout` writes it to build/layout/pump_pair.gds. It is 81.4 by 71.9 um and uses metal1 to metal3, so metal4 and above are free over it.

![pump core](doc/pump_pair_layout.png)

Both pumps and both replica branches are placed in five rows of common-centroid units with dummies at both ends, and the datasheet describes the rows, the wiring and the metal resistance of each pump path.

The loop's configuration simulates the same extraction with each device's fingers merged into one transistor and the shorted dummies dropped (tcl/merge_fingers.tcl, run by `make build` on the netlist of `signoff extract`), which signoff compares with the schematic and with the capacitance that Magic finds. It holds 36 transistors instead of 214. signoff/pump_pair.toml judges the drawn core alone: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and the row core_net_current, the pump bench on the extracted core with 30 mismatch samples. The planted layout fault (tests/faults/assist_sink_finger.patch) draws one assist-pump sink unit at L = 0.8 um and must fail LVS.

## Sequence

PD high resets the sequencer (rtl/wake_sequencer.sv) at once: BIAS_EN, PUMP_EN and READY low, PRESET high. Its clock is REF gated by PD in a kit and2b cell, so it does not toggle in power-down. PD falling is synchronised to REF in two flip-flops. BIAS_EN then rises, starts the bias and every amplifier and ungates the PFD inputs. BIAS_WAIT cycles later (56) PRESET falls, RELEASE_WAIT cycles later (4) PUMP_EN releases the PFD reset, and READY follows one cycle later. In the testbenches the sequencer runs in Icarus through ngspice's d_cosim, with its clock, input and output bridges given explicit delays.

## Testbenches

CPU times are GNU time around `signoff sim` of one run, where a cell does not say otherwise (the datasheet, "Simulation cost").

| Bench | What it runs | Figures | CPU a run |
|---|---|---|---|
| wake | transient of the whole macro from power-down release at reltol 2e-4 and a 50 ps step cap, stopped once locked for 101 ns (740 ns at most), REF offset +5 and -5 MHz from the 0.9 V preset, VCO array and divider in Verilog-A | lock_ns, bias_margin_ns, supply_ma, reset_ps, ripple_mv, skew_ps, wander_rms_mv, wander_max_mv | 287 s at tt_1v80_27, -5 MHz (560 ns of record), alone, on 445937c |
| step | the analog loop (loop_core) with the sequencer's locked outputs, started near lock at 462.1 or 450.4 MHz, REF stepped by 0.4 MHz to the end of the tuning range after 160 periods and 260 ns recorded, reltol 1e-4 | crossover_mhz, margin_deg, peaking_db and bandwidth_mhz of H / (1 - H), where H is the transform of the per-period means of VTUNE after the step (tcl/step_figures.tcl) | 350 s at ss_1v62_85, 1.3 V end, alone, on c54a479 |
| chirp | the analog loop (loop_core) with the sequencer's locked outputs, started in lock at 456.25 MHz, REF from a copy of the array model whose input follows a 500 kHz triangle from 450 to 462.5 MHz, 100 ns at the centre, then down to 450 MHz and a rising and a falling ramp of 1 us each, reltol 2e-4 and a 50 ps step cap | rise_dev_pct, fall_dev_pct and dev_pct: the per-period means of VTUNE over the central 80 % of each ramp against the ramp's least-squares line, in % of the 0.8 V span, as the model bench takes them (tcl/chirp_figures.tcl) | 1224 s at ff_1v98_85 with eight runs at once |
| pump | FILT ramped 0.5 to 1.3 V at 0.1 V/ms in the UP, DN and both states, X at VMID, replica loops and dump followers closed, 30 mismatch samples | net_ua | about 3.6 s a sample on the merged core (109 s for 30 samples at tt_1v80_27 on 2495e27) |
| noise | .noise of the OTA and of the buffer as followers at 0.5, 0.9 and 1.3 V | input_nv (ota_nv and buffer_nv) | 1 to 2 s (wall time of each ngspice run in CI) |
| stability | loop gain of the OTA in its network, the buffer with its load, both replica loops and both dump followers, FILT at 0.5 and 1.3 V, each by combined voltage and current injection at the amplifier's input gate | ota_pm_deg, buffer_pm_deg, replica_pm_deg, dump_pm_deg | 26 s at tt_1v80_27, alone, on 445937c |
| standby | 200 ns with PD high, REF running at 462.5 MHz and IBIAS fed from a PMOS mirror, averaged over 46 whole REF periods | pd_ua | 52 s at ff_1v98_85, alone, on 445937c |
| model | command bench: the block runs of the model's parameters at the corner, then the model's loop gain at 450 and 462.5 MHz, a 500 kHz triangular chirp from 450 to 462.5 MHz and the wake case at -5 MHz in Icarus | bandwidth_mhz, phase_margin_deg, chirp_dev_pct, tune_noise_nv, model_lock_ns (no row) | 68 s at tt_1v80_27, alone, on 445937c |
| agreement | command bench, outside CI (`make model BENCH=agreement`): the model bench's block runs, the model's lock and one transistor wake run at the wake bench's start phase and -5 MHz | model_lock_ns, transistor_lock_ns, lock_error_pct | about 23 min a corner (93 min for four on 3d8b042, with CI sharing the machine) |
| pfd | the PFD driving the extracted core at 456.25 MHz, replica loops and dump followers closed, X and FILT held at 0.9 V, FB offset by -40, -20, 0, 20 and 40 ps, then each input stopped in turn | gain_fc_per_ps, gain_ratio, pump_sink_ua, pump_source_ua, reset_ps, skew_ps (no row) | 31 s at ss_1v62_85, alone, on 445937c |

Lock is taken from VTUNE averaged over each reference period: the time after PD falls from which every such average stays within 2 mV of 0.5 V + (16 fREF - 7.2 GHz)/(250 MHz/V). The deck checks averages between the same crossings of REF every 20 ns of simulated time and stops once they have stayed within 1.7 mV for 101 ns, because its averages while the run is stopped can differ from those of the finished record by up to 0.25 mV (Design notes, "Wake run stopped before its lock had held"). A lock that leaves less than 100 ns of locked record gives no figure, and the 740 ns record leaves that for a lock up to about 615 ns after the release. The wander figures are the rms and the largest deviation of the averages from their target after lock. The supply current is averaged over the last 46 locked reference periods, and it carries an estimate of the clock power of the co-simulated sequencer, which draws no supply current of its own: twelve dfrtp clock pins at 0.041 pJ a cycle each from the kit's tt_025C_1v80 Liberty (about 12.5 fF of switched capacitance), scaled with the supply, about 0.12 mA at 1.8 V. The run starts from the state that a long power-down leaves, with FILT at the VMID level and C1 discharged (Design notes, "Wake start from a floating FILT"). tcl/wake_figures.tcl computes it, and the bias start-up margin, reset width, ripple and line skew, after each wake run. The line skew is the largest mean offset, over the locked periods, between an edge of UP or DN and the opposite edge of its complement, positive where the complement is late. The start-up margin is the time between the moment NB, NC, both PG nodes, both dump nodes (against their inputs) and FILT (against VMID) last moved by more than 5 mV and the fall of PRESET, less 10 ns that they must stay quiet. PRESET is taken rather than PUMP_EN because its release moves FILT by about 20 mV by design, and the dump follower of the assist pump tracks that step in the four cycles before the pumps start.

The time-step setting of the wake bench is recorded in runs/wake_step.csv, which `make wake-step` writes from wake runs at tt_1v80_27 and ss_1v62_m40 at both offsets for each setting in STEP_SETTINGS (name, reltol, step cap and other deck parameters such as device bypass), with the lock, its distance from the run at the finest reference setting of the same commit, the wander, the data rows and the CPU time of each run from GNU time. Runs of other commits stay in the file, so each row names its commit. See Design notes, "Lock figure and the time grid".

The pfd bench runs the PFD into the extracted core with the pump outputs held at 0.9 V. After 8 periods of settling it holds FB at each of five offsets from REF for 6 periods and integrates the charge into X and FILT over 3 of them, then stops FB and REF in turn to measure the sink and source currents. The detector gain is the least-squares slope of the charge per period against the offset, and gain_ratio compares it with the 0.5 fC/ps of a 500 uA pump. The reset width and the line skew are measured as in the wake bench, at zero offset.

The pump bench ramps FILT slowly in one transient rather than sweeping it at DC, because in the HSPICE compatibility mode of the sign-off runs every DC point starts cold and needs gmin stepping. The 27 points lie on the PWL corners of the ramp, at every 0.1 V, and match the DC sweep within 0.01 uA.

The lock time depends on the phase of the divider at release. `make phase-sweep CORNER=...` runs the wake bench at eight start phases and both offsets and records the lock times in runs/phase_sweep_CORNER.csv, then prints the worst phase over every record in runs/. runs/phase_sweep_tt_1v80_27.csv (lock from 217 to 329 ns) and runs/phase_sweep_ff_1v98_85.csv (214 to 380 ns) were made on commit a179cff with the merged extracted core, and the wake bench runs their worst phase, 0.375 of a divided period (ff_1v98_85, -5 MHz). The two sweeps took 417 CPU-minutes for 32 runs, with `make crossed` sharing the machine. In one run of the sweep at tt_1v80_27 (+5 MHz, phase 0.0) the figure script failed, because it was being edited while the simulation ran. The script as committed then was run again on the same waveforms, and the record was written from the sweep's output with that line replaced, by the procedures of tcl/phase_sweep.tcl. `make phase-sweep-cold` runs the same sweep at the transistors and passives of ff_1v98_85 at -40 C, at 16 start phases and at 0.275, and records it in runs/phase_sweep_ff_1v98_85_m40.csv. On bdfe883 every run locks, between 379.9 and 497.3 ns at -5 MHz and between 373.4 and 462.3 ns at +5 MHz, the slowest at -5 MHz and phase 0.275 (198 CPU-minutes for the 34 runs with eight at once and CI sharing the machine). The row lock_fast_cold keeps the case +5 MHz, phase 0.625, where an earlier network locked at 611.9 ns.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and CI requires the named row to fail on that copy.

| Fault | Slip | Row that catches it |
|---|---|---|
| clock_gate_open | the sequencer clock gate's power-down input tied to VSS, so REF clocks the sequencer's clock pins in power-down | powerdown_current |
| assist_sink_finger | two fingers of the assist pump's NMOS sinks drawn at L = 0.8 um | lvs of signoff/pump_pair.toml |
| r1_short | R1 drawn at a tenth of its length, about 1.2 kOhm with its contact ends | loop_phase_margin (11.72 to 20.97 deg on the model in CI on c4ace31; Design notes, "R1 fault aimed at the chirp") |
| pumps_before_preset | the end of the pump wait decoded before the end of the bias wait, so PUMP_EN rises before PRESET falls | sequencer_bench_failures |

## Model

model/loop_model.sv is a real-number model of the whole loop in SystemVerilog, run in Icarus. It steps the network, the OTA and the buffer every 5 ps and splits each step at the exact times of the PFD's events, so its lock does not move between steps of 1, 2 and 5 ps. Its parts:

| Part | Equation or table |
|---|---|
| PFD | UP on a REF rise, DN on an FB rise once PUMP_EN is high, both cleared pfd_reset after the later one; at each reset the difference between the pfd deck's charge per period at that offset (clipped to its ends) and what the pump tables give at 0.9 V is put into X |
| pumps | net current into X (main) and into FILT (assist) in the up, dn and both states, tabulated from 0 V to vdd, linear between points |
| OTA | ota_gm (VMID - X) less the output conductance ota_gm / ota_gain(FILT), through a first-order lag at ota_pole2, limited to ota_isource and ota_isink, FILT held within filt_min and filt_max |
| network | C2 across X and FILT, R1 in series with C1 across them, cx and cfilt to ground, X within the rails; the preset shorts X to FILT and discharges C1 through R1 |
| buffer | one pole at buffer_bw, slew limited to buffer_slew, VTUNE within vtune_min and vtune_max |
| VCO and divider | divided phase advancing at (7.2 GHz + 250 MHz/V (VTUNE - 0.5 V)) / 16 from the start phase, FB rising at each whole cycle |
| loop gain | the same parameters linearised: the pfd charge slope at zero offset over 2 pi, the OTA with its second pole in the network, the assist pump's share of the main pump's current at FILT, the buffer pole, the VCO's integration and half a reference period of sampling delay |
| tuning noise | equation (2) of the VCO-based EPR-on-a-chip paper (Section III.B), with the pfd charge slope for the pump current and the OTA's and buffer's input noise from .noise, an estimate |

The model bench (tcl/model_bench.tcl) makes the block runs below at its corner, writes params.txt, and runs model/gain_bench.sv (the loop gain from 100 kHz to 1 GHz at 450 and 462.5 MHz, from which tcl/model_figures.tcl takes the crossover phase margin and the closed-loop -3 dB bandwidth) and model/chirp_bench.sv (four 1 us ramps between 450 and 462.5 MHz after 1.2 us at 450 MHz, and the largest deviation of the per-period means of VTUNE from each ramp's least-squares line over its central 80 %, in % of the 0.8 V span). It leaves loop_gain_low.txt, loop_gain_high.txt and chirp.txt for the datasheet. model/lock_bench.sv runs the sequencer and the model from PD release as the wake deck does, through model/sequenced_loop.sv, which gives the sequencer's outputs 0.9 ns after the clock edge and which the chirp bench shares, and its lock is taken by the wake bench's rule. `make model BENCH=lock|chirp|gain CORNER=...` runs one of them from model/params_CORNER.txt, and `make model BENCH=phases` sweeps eight start phases at both offsets at every corner into runs/model_phases.csv.

With the parameter files of bdfe883 the model locks at start phase 0.375 in 359.95, 406.48, 410.92 and 379.89 ns at -5 MHz and in 327.88, 358.24, 360.40 and 291.03 ns at +5 MHz (tt_1v80_27, ss_1v62_m40, ss_1v62_85 and ff_1v98_85, `make model BENCH=phases`). The model bench runs the -5 MHz case at its corner and prints it as model_lock_ns, which no row reads, for the datasheet's plot beside the transistors.

The model's sweep of start phases (runs/model_phases.csv, `make model BENCH=phases` with the parameter files of bdfe883) locks in every run, from 217.3 to 444.2 ns, the slowest at ss_1v62_85, -5 MHz and phase 0.25. On the earlier network the model did not lock within 900 ns at ff_1v98_85 and +5 MHz at four phases, because its OTA drove X through C2 while FILT sat at its clamp, which the model no longer does (Design notes, "Model start from the rails"). The model's ranking has not been compared with the transistors' on this network, and the wake bench stays at phase 0.375.

The model takes its parameters from block runs at the corner that it models. `blocks::characterise` in tcl/model_blocks.tcl writes each deck of the table below into a folder, with the corner's header and netlist included after its title line, runs it in ngspice on one thread and writes the parameter file (one entry a line, tables as repeated names). The pump core is the merged extraction and every other block is its schematic, as in the sign-off benches. A failed run, an error in a log, a missing column or figure and a number that does not parse each stop it with an error. `make model-params CORNER=...` runs it once through a configuration of its own, build/model/params_CORNER.toml, which copies the include, library, cells and spice settings of signoff/loopfilter.toml and adds one command bench that no row reads. It writes model/params_CORNER.txt.

| Run | Deck | Parameters |
|---|---|---|
| filter network alone, ac from X and from FILT | benches/model/network.sp | r1, c1, c2, and the network's share of cx and cfilt |
| every block at X and FILT as in the loop, pumps idle, preset switches open, network left out, X and FILT held at 0.9 V, ac from each | benches/model/nodes.sp | the blocks' share of cx and cfilt, ota_gm, ota_pole, ota_pole2 |
| both pumps with their replica loops and dump followers, X and FILT ramped together at 50 mV per ms from 0 V to vdd in up, back to 0 V in dn and up again in both | benches/model/pump_sweep.sp | pump |
| OTA with the network, the buffer and the bias, in unity feedback at dc only, and 0.4 V steps at its input | benches/model/ota.sp | ota_gain, ota_isource, ota_isink, filt_min, filt_max |
| buffer as a follower into its load, ac and 0.8 V steps, then each rail | benches/model/buffer.sp | buffer_bw, buffer_slew, vtune_min, vtune_max |
| the noise bench | benches/noise.sp | noise_ota, noise_buffer |
| the pfd bench, stopped after its offset windows (holds = 0), because the model reads no held-line current | benches/pfd.sp | pfd_reset, pfd_charge |

Capacitances are read at 1 MHz. R1 and C1 are separated exactly from the admittance between X and FILT at 3.16 MHz, near their own corner, once C1 + C2 is known from 10 Hz. The pump samples fall on breakpoints of the ramp, and of the samples held at a rail the latest is kept. The OTA's DC gain is taken at 10 Hz with FILT at 0.3, 0.5, 0.9, 1.3 and 1.5 V, and with the feedback set for 0 and 2 V, so that the table ends at the OTA's own output limits. Its poles are those of the gain from X to FILT with X as an ideal virtual ground: the transconductance from X into FILT held at 0.9 V, over the admittance at FILT of every block there and of the network. ota_pole is the -3 dB frequency of that gain, and ota_pole2 is the single pole that gives the transconductance's own phase lag at the frequency where the gain falls to 1. With the earlier network (R1 = 12.0 kOhm, commit b6f68e5) that frequency was 714 MHz at tt_1v80_27, and a direct ac run of the same circuit driven at X gave the same figures within 0.6 % in the pole and 0.2 % in the unity-gain frequency (run once outside the characterisation); that comparison has not been repeated on the present network. The current limits are the mean current into FILT held at 0.9 V over the last 50 ns of each 500 ns input step, both counted positive, and filt_min and filt_max are FILT over the same windows with FILT free. pfd_reset is the time per period during which UP and DN are both high in the settled window at zero offset, which is 3 to 4 % longer than the mean over the five offsets that the pfd bench prints. The buffer's slew rate is the lower of its rising and falling rates between 20 and 80 % of the step. The noise entries are the largest of the three levels of the noise bench.

ota.sp leaves out the pumps, replica amplifiers and dump followers, which draw no DC current at FILT while the pumps idle, because with them each operating point there cost 1.5 to 4 CPU-s. Their admittance at FILT comes from nodes.sp.

The figures below are from `make model-params` on commit bdfe883, the committed parameter files. The pump currents are at 0.9 V. The slope and the balance of pfd_charge are its least-squares fit against the phase offset and the offset at which the fit gives no charge, and they agree with the pfd bench (Results). cx holds the 0.49 pF capacitor CX of the network and cfilt its 0.3 pF capacitor CF.

| Parameter | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_85 |
|---|---|---|---|---|
| r1 | 6.80 kOhm | 7.41 kOhm | 7.86 kOhm | 6.09 kOhm |
| c1, c2 | 8.391, 0.227 pF | 9.433, 0.257 pF | 9.433, 0.257 pF | 7.406, 0.198 pF |
| cx, cfilt | 808, 729 fF | 885, 824 fF | 881, 803 fF | 736, 670 fF |
| main pump sink (up) and source (dn) | 526.7, 526.8 uA | 502.1, 501.2 uA | 525.2, 524.5 uA | 533.1, 533.3 uA |
| ota_gm | 3.65 mS | 4.31 mS | 3.18 mS | 2.82 mS |
| ota_gain at 0.3, 0.5, 0.9, 1.3, 1.5 V | 123, 333, 305, 228, 145 | 218, 355, 306, 180, 12 | 101, 311, 279, 149, 9 | 86, 267, 268, 219, 180 |
| ota_pole, ota_pole2 | 190 kHz, 579 MHz | 197 kHz, 623 MHz | 160 kHz, 479 MHz | 191 kHz, 584 MHz |
| ota_isource, ota_isink | 381, 341 uA | 271, 315 uA | 320, 310 uA | 379, 342 uA |
| filt_min, filt_max | 0.00, 1.800 V | 0.00, 1.620 V | 0.00, 1.620 V | 0.00, 1.980 V |
| buffer_bw, buffer_slew | 454 MHz, 90 V/us | 532 MHz, 70 V/us | 374 MHz, 81 V/us | 336 MHz, 109 V/us |
| vtune_min, vtune_max | 10 mV, 1.796 V | 8 mV, 1.619 V | 16 mV, 1.609 V | 24 mV, 1.958 V |
| pfd_reset | 281.5 ps | 321.9 ps | 280.9 ps | 276.7 ps |
| pfd_charge slope, balance | 0.641 fC/ps, -6.6 ps | 0.705 fC/ps, 10.9 ps | 0.818 fC/ps, 9.4 ps | 0.654 fC/ps, -0.9 ps |
| noise_ota, noise_buffer | 18.3, 17.0 nV/rtHz | 17.2, 14.9 nV/rtHz | 18.9, 19.8 nV/rtHz | 21.4, 19.6 nV/rtHz |

## Sequencer bench and flow

The sequencer counts both waits in a 6-bit maximal-length LFSR and decodes the end of each wait one state early into a flip-flop, so that every register-to-register path holds at most three gate levels. PRESET comes through an inverter from a reset flip-flop, whose clock to output at the slow corner is about 0.4 ns shorter than that of the kit's set flip-flop. The sequencer holds 15 flip-flops. Its outputs move at the same REF edges as those of the binary counter that it replaced, which both Icarus benches check, and a co-simulation of each design in ngspice's d_cosim gave the same edge times.

`make seq` runs the self-checking bench, the reset test and the flow. `make seq-bench` runs the two Icarus benches alone and `make flow` the flow alone. signoff runs them as the command benches seq and flow.

### Self-checking bench

tb/wake_sequencer_tb.sv holds the sequencer, its clock gate as the kit's and2b Verilog model and the loop model with model/params_tt_1v80_27.txt. The cycle of each output is taken from the sequencer's parameters: BIAS_EN at the third REF edge after PD falls, PRESET BIAS_WAIT edges later, PUMP_EN RELEASE_WAIT edges after PRESET and READY one edge after PUMP_EN. A release in the high half of REF counts as an edge, because the gate passes the rest of that half to the clock. The bench samples the outputs a quarter period after every REF edge and also counts every output event, so an output that moves at the wrong edge, moves twice or glitches between samples fails. Every failed check prints a line, and the bench ends with checks and failures.

| Case | Checks |
|---|---|
| release in the low and in the high half of REF | each output moves once at its edge, PUMP_EN is never high with PRESET, PRESET never low without BIAS_EN and READY never high without PUMP_EN |
| PD raised at every edge of the sequence from 0 to 65, in alternate halves of REF | every output at its reset value 1 ps after PD rises, no output event while PD is held for 3 periods, and the next release followed up to the next assertion, the last one to the end |
| PD pulses of 0.4 period, of 0.6 period over a REF edge and of 20 ps | the reset values at once, then the whole sequence from the end of the pulse |
| REF stopped for 25 to 50 ns, low in the synchroniser and in the release wait, high in the bias wait and after READY | no output event while REF is stopped, and the count going on after |
| loop model at 461.25 and 451.25 MHz | VTUNE within 2 mV of VMID over the last period before PRESET falls, every per-period mean of VTUNE within 2 mV of its target from at most 600 ns after the release with at least 100 ns of record after that, lock after READY, and FB edges equal to REF edges within one over the last 100 ns |

The two lock runs come first, so that the divider phase of the model at each release does not depend on the other cases. Their lock times are at that phase and not at the worst one.

tb/wake_sequencer_reset_tb.sv starts three sequencers with every output unknown and raises PD with REF stopped, in the high half of a running REF and in its low half. It samples the outputs 1 ps after each PD edge, at 8 edges with PD held and at every edge of the sequence after the release, and reset_unknowns counts the output bits found x or z. PD rises after time zero in both benches, because in simulation the reset acts on the edge of PD.

The seq bench in CI on c4ace31, with the model's parameters at tt_1v80_27:

| Figure | Value |
|---|---|
| checks | 555 |
| failures | 0 |
| lock at 461.25 MHz | 425.47 ns after the release (READY at 137.13 ns) |
| lock at 451.25 MHz | 352.91 ns after the release (READY at 140.17 ns) |
| reset_unknowns | 0 |
| CPU time | 68 to 86 s for the bench, nearly all of it in the model's 5 ps steps, under 0.1 s for the reset test |

The planted logic fault (tests/faults/pumps_before_preset.patch) decodes the end of the pump wait three states before the end of the bias wait, so PUMP_EN and READY rise one edge before PRESET falls. On a patched copy the bench gave 49 failures in 555 checks.

### Flow

flow/config.mk runs the stock OpenROAD-flow-scripts flow of $FLOW_HOME on sky130hd, on one thread, from a clean build/flow. The die is 50 by 50 um with a 40 by 40 um core. flow/constraint.sdc clocks the clk port at 462.5 MHz (2.162 ns) from a clkbuf_1, derates every delay by 5 % (0.95 early, 1.05 late), requires each output to settle within the period that launched it and sets no path from PD, whose release only the synchroniser samples. The slow corner is the kit's ss_n40C_1v60 library and the fast corner its ff_n40C_1v95 library, which hold the slowest and the fastest flip-flops of the kit's corner libraries, and abc maps against the slow one.

After the final report, flow/corner_slack.tcl writes the worst setup path at the slow corner and the worst hold path at the fast corner into 6_corner_slack.rpt. tcl/flow_figures.tcl reads both slacks from it and the violations of the last detailed-route pass from the route log, which must equal the entries of the route's DRC report. A missing report or line, a line that does not parse or a disagreement fails.

| Figure | Value |
|---|---|
| setup_slack_ns, slow corner | 0.094 (counting to preset_due) |
| hold_slack_ns, fast corner | 0.207 (release_sync[0] to release_sync[1]) |
| route_violations | 0 |
| clock to output from the clk port | 1.81 to 1.84 ns slow, 0.47 to 0.49 ns fast |
| cells other than fill and taps | 15 dfrtp_1, 3 clkbuf_8 in the clock tree, 27 others |
| CPU time | 119 s (107 s user, 12 s system) for the whole flow, 118 s wall |

With the binary counter, runs of this flow gave setup slacks from -1.06 ns (typical library for synthesis, the kit's adder cells mapped) to -0.15 ns (adder cells left out).

The co-simulated sequencer of the wake deck has 300 ps from its clock to its outputs and that of the model's lock bench 0.9 ns, against 1.81 to 1.84 ns at the slow corner here, before the clock gate and clock buffer that the macro puts ahead of the clk port. The wake deck's estimate of the sequencer's clock power counts twelve flip-flops and no clock tree. Neither deck has been changed to the flow's netlist, and both stand in signoff/pending.

## Use

The machine needs the sky130A PDK under $PDK_ROOT, ngspice with d_cosim and Icarus support, OpenVAF, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Tcl with tcllib, and signoff, the sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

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
| `make phase-sweep-cold JOBS=8` | the start-phase sweep at fast transistors, 1.98 V and -40 C, runs/phase_sweep_ff_1v98_85_m40.csv |
| `make step-sweep JOBS=8` | the step bench at every corner and both ends of the tuning range, runs/step_margin.csv |
| `make chirp-sweep JOBS=8` | the chirp bench at every corner, runs/chirp_circuit.csv |
| `make crossed` | the crossed corners |
| `make model-params CORNER=tt_1v80_27` | the block runs of the loop model at one corner, model/params_CORNER.txt |
| `make model BENCH=lock CORNER=tt_1v80_27` | the model's lock from model/params_CORNER.txt (OFFSET=-5e6, PHASE=0.375); BENCH=chirp and BENCH=gain print the chirp deviation and the loop figures |
| `make model BENCH=phases` | the model's lock at eight start phases and both offsets at every corner with a parameter file, runs/model_phases.csv |
| `make model BENCH=agreement` | the agreement bench at the four corners through a configuration of its own in build/agreement, runs/agreement.csv (about 23 CPU-minutes a corner) |
| `make wake-step JOBS=4` | the time-step record of the wake bench, runs/wake_step.csv (GNU time measures each run) |
| `signoff sim signoff/loopfilter.toml pfd --corner tt_1v80_27` | the pfd bench at one corner |
| `make datasheet` | the datasheet and its plots in doc/, from the signoff runs in build/signoff (RUN=folder and RUN_NAME="..." for another run, PUMP_CURVES=folder and PUMP_CURVES_RUN="..." for the pump curves of a rerun whose figures equal the run's); needs gnuplot |
| `make seq` | the sequencer's self-checking bench, its reset test and its flow |
| `make seq-bench`, `make flow` | the two Icarus benches alone, the flow alone into build/flow |
| `make test` | the Tcl tests and the sign-off |

## References

- A VCO-based EPR-on-a-chip sensor with an injection-locked VCO array and a high-bandwidth PLL, Section III.B (the assisted replica charge pump).
- T. Yalcin and G. Boero, Single-chip detector for electron spin resonance spectroscopy, Review of Scientific Instruments, 2008, Sections II and IV.
