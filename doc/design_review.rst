Design review
=============

The plan was reviewed against the specification and its locked rows before any circuit was designed. Each finding below was shown by a worked case at the worst corner, and the plan was changed before design started. The last column names the run that covers the finding, or says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Idle pump current steered into the replica node. With DN held at ss 1.62 V, REP of the main pump receives 500 uA and loses 125 uA, so the replica amplifier drives the main PMOS to about 2.5 mA and the net current into the OTA is about 2 mA against a 75 uA limit.
     - high
     - Each pump steers its idle currents into its own dump node, held at the pump output by a dump follower with a MIM decoupling capacitor. REP carries only the 1:4 replica branch.
     - pump bench in the UP, DN and both states held at DC (pump_net_current); stability bench (dump_phase_margin)
   * - 2
     - The sequencer is clocked by REF in power-down. At ff, 1.98 V, 85 C and 462.5 MHz ten dfrtp flip-flops draw about 150 uA of clock power against the 10 uA limit, and a co-simulated sequencer draws no supply current, so the standby bench would not see it.
     - high
     - REF is gated with PD at the sequencer clock root by one kit and2b cell. The gate, a kit clock buffer and the estimated clock-pin load of the flip-flops are transistors and capacitors in the netlist.
     - standby bench (powerdown_current); planted fault clock_gate_open
   * - 3
     - IBIAS clamped to VSS in power-down lets a real bench source (a PMOS mirror) deliver its 20 uA through the clamp, about 25 uA in all.
     - medium
     - IBIAS is opened by a series switch in power-down. The benches feed IBIAS from a PMOS mirror on its own supply.
     - standby bench with the bench mirror (powerdown_current)
   * - 4
     - The worst loop phase margin left out the resistor temperature coefficient and the MIM corner. At ss_1v62_85 and 450 MHz R1 is 15.2 kOhm and the margin falls below 50 deg.
     - medium
     - R1 = 12.0 kOhm, C1 = 4.2 pF and C2 = 0.135 pF, giving 52.8 deg at the worst corner after a 6 deg allowance and at least 21.5 MHz of closed-loop bandwidth. Since changed for the detector's measured gain (finding 28).
     - model bench at every corner (loop_bandwidth, loop_phase_margin); with the plan's network the margin was 28.5 deg at ss_1v62_85 (signoff sim on 837be6a), with the present one see finding 28
   * - 5
     - The start is not linear. Icp R1 is 6 V, so the first pulse throws FILT out of 0.5 to 1.3 V for most start phases, and a model without output limits misses the transistors by 30 to 45 %.
     - medium
     - The divider model has a start-phase parameter. Eight phases are swept and the wake bench runs the worst one found at the typical corner. BIAS_WAIT, planned at 32 cycles, is 44, bounded by bias_startup_margin. The model is to clamp FILT and X and carry the measured pump and OTA limits.
     - wake bench at the worst phase of the transistor sweeps (lock, lock_typical, bias_startup_margin); the model clamps FILT and X, carries the pump tables from rail to rail and the OTA's current limits, and runs at the transistors' start phase (agreement bench, make model BENCH=agreement, runs/agreement.csv, outside CI for its cost); its own phase sweep (runs/model_phases.csv) is not trusted at ff_1v98_85, +5 MHz (Design notes, "Model start from the rails")
   * - 6
     - PUMP_EN rises about 0.9 ns after a REF edge at ss, -40 C. Used as the PFD input gate it passes a runt REF pulse when the reset is released.
     - low
     - BIAS_EN ungates the PFD inputs. PUMP_EN releases only the PFD reset, so the first edge that the PFD sees is a whole one.
     - waveforms of the wake deck at tt_1v80_27 and -5 MHz, run to 116 ns with the PFD nodes saved (BIAS_WAIT then 40 cycles; not repeated at 44, and not a check of the testbench): PUMP_EN rose 0.90 ns after a REF edge, the PFD reset was released 0.11 ns later, and the first UP and DN pulses started on the next whole REF and FB edges
   * - 7
     - The lock budget summed to 600.4 ns and took the sequence at 456 MHz. At 451.25 MHz the 55 cycles and one more for the asynchronous PD take 124 ns.
     - low
     - The sequence is budgeted at 450 MHz with one cycle for the asynchronous PD.
     - wake bench (lock)
   * - 8
     - The PFD line of the current budget omitted the switch drivers. Four complementary lines of about 90 fF at 456 MHz take 0.3 mA alone.
     - low
     - The PFD and its drivers are budgeted at 0.7 mA, and the simulated total at 5.25 mA.
     - wake bench (supply_current)

The first whole loop on transistors was reviewed in the same way, from its netlists and from wake runs with the PFD, pump, replica and dump nodes saved. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - One wake run cost 15 CPU-minutes at tt_1v80_27 (a 1 us record at a forced 10 ps step), and the eight wake runs of CI about 200 CPU-minutes, while a machine may have 2 cores and CI must end within 120 minutes.
     - high
     - The loop runs the extracted pump core with each device's fingers merged, at a 10 ps step over a 680 ns record, from the state that a long power-down leaves. The pump bench became one slow transient. Still open: a wake run costs about 13.5 CPU-minutes against 6, because larger steps and device bypass lost the lock accuracy (signoff/pending).
     - simulation cost table in the datasheet; lock-time comparison in the Design notes, "Wake run cost"
   * - 10
     - The PFD reset pulse was 433 ps at tt_1v80_27 against 150 to 250 ps, so both pumps conducted for a fifth of every period and the locked ripple was 87 mV peak to peak on FILT and 22 mV on VTUNE.
     - medium
     - A PFD with set stages of its own and a timed reset that gates the lines (finding 15). The window is 186 to 203 ps at every corner in CI, and the locked VTUNE ripple 9.6 and 28.8 mV at tt_1v80_27.
     - reset_ps and ripple_mv printed by the wake bench at every corner (datasheet)
   * - 11
     - Active supply current 5.89 mA at tt_1v80_27 against 6 mA, because the tuning buffer drew 2.25 mA against 1.8 mA, with a buffer phase margin of 49.4 deg at ff_1v98_85.
     - medium
     - Buffer output stage at about 1 mA, narrower folding sources and a larger Miller capacitor.
     - wake bench (supply_current), stability bench (buffer_phase_margin) at every corner
   * - 12
     - The start-phase record was made at BIAS_WAIT 40 and at tt_1v80_27 alone.
     - low
     - The sweep records its view and prints the worst phase over every record. Both sweeps were run again with the second PFD and the mended replica amplifier on the extracted core, and the wake bench runs their worst phase, 0.375.
     - runs/phase_sweep_tt_1v80_27.csv and runs/phase_sweep_ff_1v98_85.csv
   * - 13
     - The filter network and its wire loads were written twice, in loop_filter and in the stability testbench.
     - low
     - The network and the loads of its nodes are the subcircuit filter_network, used by both.
     - stability bench
   * - 14
     - res_high_po widths of 0.5, 1 and 2 um in replica_amp and tune_buffer are not among the kit's drawn widths.
     - low
     - 0.69 and 1.41 um, with the lengths scaled for the same resistance (within 0.7 % at every corner).
     - stability, noise and pump benches at every corner

The second PFD replaced the plan's kit flip-flops and AND reset, so it was reviewed in the same way, from its netlist and from PFD testbench runs with the extracted pump core as load.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With a reset path short enough for 250 ps, the kit flip-flops lose edges at ss_1v62_m40. Their clock-to-output and reset-to-output delays together exceed half a period of FB at twice the reference, so an FB edge falls inside the reset and the loop sees no DN pulse for it.
     - high
     - Set stages of the PFD's own, dynamic with weak keepers, cleared by a reset detector on a ramp node that a 20 uA bias leg times. The detector also gates both lines.
     - wake bench at every corner (lock, reset_ps); the PFD testbench that showed the lost edges is not kept in the project
   * - 16
     - On the extracted load the drivers of the first PFD left UP and UPB (and DN and DNB) 59 ps apart at ff_1v98_85 and 101 ps at ss_1v62_m40 against 20 ps, because they had been sized for the estimated load.
     - medium
     - Larger line drivers and a transmission gate sized on the extracted lines. Still open: 21.2 and 24.4 ps in lock at ss_1v62_m40, 4.6 to 15.0 ps at the other corners (signoff/pending).
     - skew_ps printed by the wake bench at every corner (datasheet)
   * - 17
     - The charge per period against phase error is 1.0 fC/ps at tt_1v80_27 and 1.55 to 1.6 fC/ps at the slow corners on the PFD testbench (pump gates held at their nominal bias), so the loop gain at the slow corners is about 1.5 times that at tt_1v80_27, and the loop's phase margin has not been computed with it.
     - medium
     - The detector is unchanged; the network was made for its measured gain (finding 28).
     - the model takes the pfd deck's charge per period at each corner (0.68 to 1.42 fC/ps on the redrawn core); model bench at every corner (loop_phase_margin)

The drawn core and the second PFD were reviewed from their netlists, the layout script, wake runs at tt_1v80_27, the pump bench at ss_1v62_m40 with estimated route resistance, and loop gains at ff_1v98_85 with the pumps held in UP and DN. The main replica loop kept 55.5 to 56.9 deg at ff_1v98_85 in both states, and the extracted core reproduced the lock figures of CI at tt_1v80_27.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The lock figure was not converged in time step. The same netlist locked at 410.9 ns with a 10 ps step and 360.0 ns with 5 ps, and 9 to 30 ns early at a 20 ps cap, while the model's agreement row allows about 50 ns.
     - high
     - The wake bench takes reltol and a step cap as parameters, and `make wake-step` records the lock at tt_1v80_27 and ss_1v62_m40 at both offsets for each setting. On the earlier network each halving of reltol down to 2.5e-5 moved the lock at ss_1v62_m40 and -5 MHz by two periods. With the present network CI runs reltol 2e-4, within 2.17 ns of reltol 5e-5 at three of the four cases and 4.43 ns (1.3 %) early at ss_1v62_m40, -5 MHz. Still open: the 1 % aim there and a reference finer than 5e-5 (signoff/pending).
     - runs/wake_step.csv; Design notes, "Lock figure and the time grid" and "Wake runs at reltol 2e-4"
   * - 19
     - The CI budget once the model lands: eight wake runs take about 108 CPU-minutes, and the model adds a transistor wake run a corner and a planted fault that reruns its bench at every corner.
     - high
     - Each wake run ends once the lock has held for 101 ns, runs at reltol 2e-4 on the present network, and signoff runs at most four jobs at once. CI took 131, 148 and 152 CPU-minutes on bd53825, 0046097 and 4681d61 with nothing else on the machine (180 on c7e60f6 with other runs sharing it), within the 200 CPU-minute limit and around the 150 CPU-minute goal. Still open: a wake run costs 15 to 21 CPU-minutes with eight at once and about 10 to 12 with four, against the 8 CPU-minute aim, the 150 CPU-minute goal, and the agreement bench outside CI (signoff/pending).
     - simulation cost table in the datasheet
   * - 20
     - The steering gates conducted through one device at mid-rail, 0.33 V across the source gate at ss_1v62_m40 and 0.9 V, which stores charge on SP and SN at every break and is the likely cause of finding 17.
     - medium
     - lvt halves at mid-rail, 48 um PMOS and 96 um NMOS, with quarter-size replica switches: 154 and 103 mV. Twice the width met 0.1 V but took the supply to 6.60 mA through the PFD lines. The pfd bench prints the detector gain at every corner. Still open: the 0.1 V aim (signoff/pending).
     - pfd bench; pump bench; Design notes, "Steering switches at mid-rail"
   * - 21
     - The assist pump's switches sat at the far side of its buses, about 30 and 46 Ohm of metal2 on SP_A and OUT_A, and the line wiring inside the core was unequal (UPB 60.6 fF, DN 40.6 fF).
     - medium
     - Switch rows mirrored per pump, metal3 straps for SP, SN and OUT beside the switches, wider rails with pins at both edges, four line tracks of equal length. Each pump path is 2.4 to 4.3 Ohm of metal and vias at the kit's nominal sheet resistances.
     - pump_pair drc, lvs and faults; pump bench; Design notes, "Redrawn switch rows"
   * - 22
     - Locked VTUNE ripple of 53 to 56 mV at the slow corners at -5 MHz, with a line skew of 21 to 24 ps at ss_1v62_m40.
     - medium
     - Both lines of each driver come from inverter chains of equal depth. The ripple and skew at every corner are in the datasheet, and what stays above 20 mV or 10 ps is in signoff/pending with its traced cause.
     - wake bench (ripple_mv, skew_ps); pfd bench (skew_ps)
   * - 23
     - Bias start-up margin of 4.1 ns at ss_1v62_85, with the dump followers settling last.
     - medium
     - BIAS_WAIT is 52 cycles, which moves every lock 17.6 ns later. Still open: with the slower replica loops of the lvt switches the margin is 9.0 ns at ss_1v62_85 and 13.3 ns at ss_1v62_m40, +5 MHz (signoff/pending).
     - wake bench (bias_startup_margin)
   * - 24
     - The OTA loop was broken by voltage injection at a gate whose node is not high-impedance, so its margin read 8 to 12 deg high.
     - low
     - Every loop is measured by combined voltage and current injection. The old and new margins are in the datasheet.
     - stability bench
   * - 25
     - The standby average held 47 rising and 46 falling REF edges.
     - low
     - The average runs over 46 whole REF periods.
     - standby bench (powerdown_current)
   * - 26
     - The supply figure left out the clock power of the co-simulated flip-flops, about 0.1 mA.
     - low
     - The wake bench carries it as a load of twelve clock pins at 0.041 pJ a cycle each (the kit's tt_025C_1v80 Liberty), scaled with the supply, about 0.12 mA.
     - wake bench (supply_current)
   * - 27
     - The power-down current rose from 0.94 to 3.0 uA at ff_1v98_85 with the second PFD, untraced.
     - low
     - Traced per device in a probe copy of the standby bench (Design notes, "Power-down current of the second PFD").
     - standby bench (powerdown_current)

The feedback network was changed after the model's first runs, because the detector's measured gain left the slow corners without margin. The change was checked in the same way, with worked cases at each corner: the model's loop gain with each corner's measured parameters, the OTA's loop in its network on the stability bench, and wake runs at tt_1v80_27 and ss_1v62_m40.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - With the detector gains that the pfd deck measures (0.68 to 1.42 fC/ps), the plan's network crosses over at 40 to 50 MHz at the slow corners, near its C2 pole and the sampling delay: 28.5 deg of loop margin at ss_1v62_85 and 42.7 deg at ss_1v62_m40 on the model.
     - high
     - R1 = 6.6 kOhm, C1 = 6.3 pF (zero at 3.8 MHz) and C2 = 0.175 pF: 51.9 deg at ss_1v62_85 at worst and 17.6 MHz of bandwidth at the least on the model, with the stretch bandwidth of 20 MHz given up at tt_1v80_27 and ff_1v98_85. The R1 fault is aimed at loop_phase_margin again.
     - model bench at every corner (loop_phase_margin, loop_bandwidth, chirp_linearity); planted fault r1_short; Design notes, "Network for the measured detector gain"
   * - 29
     - With R1 at 6.6 kOhm and C2 at 0.135 pF the OTA's own loop in the network kept 43.96 deg at ff_1v98_85 against the 45 deg row: the admittance of R1 and C2 against the 0.31 pF at X puts a lag-lead pair at 77 and 179 MHz in the OTA's loop gain, below its crossover.
     - high
     - C2 at 0.175 pF and CF = 0.3 pF from FILT to VSS: 51.2 deg at ff_1v98_85 on the stability bench.
     - stability bench at every corner (ota_phase_margin); Design notes, "OTA margin with the smaller R1"
   * - 30
     - With the lower bandwidth the lock at tt_1v80_27, -5 MHz takes 422.0 ns on transistors against 362.2 ns on the model, 14.2 % apart against the 15 % of model_agreement.
     - medium
     - None yet. Wake runs with probes at the pump and OTA outputs (tt_1v80_27 and ff_1v98_85, outside the project's history) put the cause at the pump lines: the main pump's charge a period moves with X against VMID by 0.49 to 0.62 pF, so the transistors lock with DN 47 to 83 ps ahead and a detector gain about half of the pfd bench's, which the model's tables do not carry. A model term for it met -5 MHz within 4.4 % but missed +5 MHz by 23 % at tt_1v80_27 and was not kept. A deck with the pump outputs free reproduces the loop's offset, and its slope would put the model's bandwidth at 8.65 to 10.07 MHz and its margin at 43.7 to 53.4 deg at tt_1v80_27 and ff_1v98_85 (signoff/pending, loop_gain_in_situ).
     - wake bench and the model bench's model_lock_ns at every corner; Design notes, "Lock tail at the typical corner" and "Detector charge in the loop"; the agreement bench has not been run on this network (signoff/pending)
   * - 31
     - Fast transistors, 1.98 V, -40 C, +5 MHz, phase 0.625: lock 611.9 ns, the in-loop detector gain crossing at the R1-C1 zero.
     - medium
     - CX 0.49 pF, C2 0.23 pF, C1 10.5 pF, R1 6.3 kOhm.
     - row lock_fast_cold; make phase-sweep-cold
   * - 32
     - Transistor loop margin 45.6 deg at ss_1v62_85: twice the typical detector charge per ps, pulses little wider than their edges.
     - high
     - 5 um ramp capacitor (reset 270 to 314 ps), R1 13.3 um: 53.4 deg.
     - row loop_margin_in_situ; make step-sweep
   * - 33
     - Transistor chirp 1.166 % at ff_1v98_85 against 1 %: the loop's settling tail after each slope reversal, slowest where its own gain is lowest.
     - high
     - C1 8.4 pF, zero 2.8 MHz: 0.711 % at worst, margin 51.96 deg.
     - row chirp_in_situ; make chirp-sweep
