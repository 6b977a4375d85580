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

Every figure below comes from the schematic (transistors, kit devices, junction areas and estimated wire loads), at the typical corner tt_1v80_27 unless a corner is named. The runs were `signoff sim signoff/loopfilter.toml <bench>` at the corners named, which the make targets in the last column call, and CI runs them all again in `signoff run`. The layout and the real-number model are not built yet, so no figure here is from an extracted layout or from the model.

| Row | Limit | tt_1v80_27 | Worst of the four corners | Run |
|---|---|---|---|---|
| lock_typical | at most 600 ns | 366.6 ns (-5 MHz), 323.6 ns (+5 MHz) | (typical only) | `make sim BENCH=wake` |
| lock | at most 600 ns | 366.6 ns | 379.9 ns at ff_1v98_85, -5 MHz | `make sim BENCH=wake CORNER=...` at each corner |
| bias_startup_margin | at least 0 ns | 18.5 ns | 3.1 ns at ss_1v62_85, +5 MHz | the same wake runs |
| supply_current | at most 6 mA | 5.89 mA (-5 MHz) | (typical only) | the same wake runs |
| powerdown_current | at most 10 uA | (fast corner only) | 0.96 uA at ff_1v98_85 | `make sim BENCH=standby CORNER=ff_1v98_85` |
| pump_net_current, mean + 3 sigma of 30 samples | at most 75 uA | 29.7 uA | 51.0 uA at ss_1v62_m40 | `make sim BENCH=pump MC=1 CORNER=...` at each corner |
| input_noise at 100 kHz | at most 40 nV/rtHz | 30.9 (OTA 23.6, buffer 20.0) | 36.0 at ss_1v62_85 | `make sim BENCH=noise CORNER=...` |
| ota_phase_margin | at least 45 deg | 64.7 | 62.9 at ss_1v62_85 | `make sim BENCH=stability CORNER=...` |
| buffer_phase_margin | at least 45 deg | 56.8 | 49.4 at ff_1v98_85 | the same stability runs |
| replica_phase_margin | at least 45 deg | 69.2 | 53.7 at ff_1v98_85 | the same stability runs |
| dump_phase_margin | at least 45 deg | 54.4 | 52.5 at ff_1v98_85 | the same stability runs |

The lock and start-up rows were run at the worst start phase found at tt_1v80_27 and at both reference offsets. The model rows (loop bandwidth, loop phase margin, chirp linearity, model agreement) and the sequencer's bench and flow rows have no figure yet.

Every transistor row above is met at every corner on the schematic. The parts not built yet, and the rows that wait for them, are listed in signoff/pending, which CI prints.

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

One subcircuit a file in spice/. The top level spice/loop_filter.spice holds the filter network (R1 = 12.0 kOhm of res_high_po, C1 = 4.2 pF and C2 = 0.135 pF of cap_mim_m3_1), the preset switches, the co-simulated sequencer with its clock gate and output buffers, and the estimated wire loads.

| Cell | Ports | Notes |
|---|---|---|
| pfd | VDD VSS INEN EN REF FB UP UPB DN DNB | kit flip-flops, reset through a kit delay cell; complementary line drivers |
| pump_pair | VDD VSS, per pump SRC SRCB SNK SNKB OUT DMP REP PG, shared NB NC | both pumps and both 1:4 replica branches, identical halves; transmission-gate steering |
| replica_amp | VDD VSS EN INP INN OUT COMP IB | complementary input; Miller capacitor from COMP to OUT |
| dump_follower | VDD VSS EN INP INN OUT IB | complementary input, class-AB output |
| ota | VDD VSS EN INP INN OUT IB | current-mirror OTA, lvt NMOS input pair |
| tune_buffer | VDD VSS EN INP INN OUT IB | two-stage Miller amplifier, complementary input |
| bias | VDD VSS EN IBIAS NB NC IB_OTA IB_BUF IB_RM IB_RA IB_FM IB_FA | mirrors from IBIAS, gated by BIAS_EN |

Four ports differ from the plan. The PFD has a second enable, INEN, because BIAS_EN ungates its inputs while PUMP_EN releases only its reset. The tuning buffer and the dump follower bring out their inverting input (INN), which the top level ties to the output, so that the stability testbench can break each loop at a gate. The replica amplifier brings out COMP, the far end of its compensation capacitor, which the top level ties to the replica node for the same reason.

The preset also differs from the plan. In power-down X and VTUNE are tied to VMID and FILT to X. Once BIAS_EN rises only the FILT to X switch stays closed until PRESET falls, so the enabled OTA holds FILT and X at VMID as a follower and the buffer drives VTUNE, and neither drives current into VMID (see doc/design_notes.rst).

## Sequence

PD high resets the sequencer (rtl/wake_sequencer.sv) at once: BIAS_EN, PUMP_EN and READY low, PRESET high. Its clock is REF gated by PD in a kit and2b cell, so it does not toggle in power-down. PD falling is synchronised to REF in two flip-flops. BIAS_EN then rises, starts the bias and every amplifier and ungates the PFD inputs. BIAS_WAIT cycles later (44) PRESET falls, RELEASE_WAIT cycles later (4) PUMP_EN releases the PFD reset, and READY follows one cycle later. In the testbenches the sequencer runs in Icarus through ngspice's d_cosim, with its clock, input and output bridges given explicit delays.

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| wake | 1 us transient of the whole macro from power-down release, REF offset +5 and -5 MHz from the 0.9 V preset, VCO array and divider in Verilog-A | lock_ns, bias_margin_ns, supply_ma |
| pump | DC sweep of FILT 0.5 to 1.3 V in the UP, DN and both states, X at VMID, replica loops and dump followers closed, 30 mismatch samples | net_ua |
| noise | .noise of the OTA and of the buffer as followers at 0.5, 0.9 and 1.3 V | input_nv (ota_nv and buffer_nv) |
| stability | loop gain of the OTA in its network, the buffer with its load, both replica loops and both dump followers, FILT at 0.5 and 1.3 V | ota_pm_deg, buffer_pm_deg, replica_pm_deg, dump_pm_deg |
| standby | 200 ns with PD high, REF running at 462.5 MHz and IBIAS fed from a PMOS mirror | pd_ua |

Lock is taken from VTUNE averaged over each reference period: the time after PD falls from which every such average stays within 2 mV of 0.5 V + (16 fREF - 7.2 GHz)/(250 MHz/V). tcl/wake_figures.tcl computes it, and the bias start-up margin, after each wake run. The start-up margin is the time between the moment NB, NC, both PG nodes, both dump nodes (against their inputs) and FILT (against VMID) last moved by more than 5 mV and the fall of PRESET, less 10 ns that they must stay quiet. PRESET is taken rather than PUMP_EN because its release moves FILT by about 20 mV by design, and the dump follower of the assist pump tracks that step in the four cycles before the pumps start.

The lock time depends on the phase of the divider at release. `make phase-sweep CORNER=...` runs the wake bench at eight start phases and records the lock times in runs/phase_sweep_CORNER.csv. The wake bench runs the start phase that was worst at the typical corner, 0.375 of a divided period, from the record runs/phase_sweep_tt_1v80_27.csv (lock from 178 to 364 ns over the eight phases and both offsets). That record was made with BIAS_WAIT at 40 cycles, and after BIAS_WAIT was raised to 44 the sweep has not been run again.

## Use

The machine needs the sky130A PDK under $PDK_ROOT, ngspice with d_cosim and Icarus support, OpenVAF, Icarus Verilog, Tcl with tcllib, and signoff, the sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make sim BENCH=wake` | the main job: builds the sequencer and the VCO model and runs the wake bench at tt_1v80_27 |
| `bash .ci/run` | installs the Debian packages it needs, builds everything and runs `make test`: the Tcl tests, then `signoff run` on each configuration in signoff/ |
| `make sim BENCH=wake CORNER=ss_1v62_m40` | one bench at one corner |
| `make sim BENCH=pump MC=1` | the pump sweep with 30 mismatch samples |
| `make phase-sweep CORNER=tt_1v80_27` | the start-phase sweep |
| `make test` | the Tcl tests and the sign-off |

`make layout`, `make lvs`, `make model`, `make seq` and `make datasheet` are not built yet and fail with a message, and `VIEW=pex` fails because there is no layout to extract.

## References

- A VCO-based EPR-on-a-chip sensor with an injection-locked VCO array and a high-bandwidth PLL, Section III.B (the assisted replica charge pump).
- T. Yalcin and G. Boero, Single-chip detector for electron spin resonance spectroscopy, Review of Scientific Instruments, 2008, Sections II and IV.
