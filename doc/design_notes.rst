Design notes
============

Each entry records a failure met during design, its cause and the fix.

Sequencer outputs unknown in power-down
---------------------------------------

A first wake-up run held PD high from time zero. PRESET stayed low and never fell, so the preset switches stayed open through power-down and the sequence never released the filter. The co-simulated flip-flops reset on the rising edge of PD, as the synthesised cells do, and a level that is already high when the simulation starts gives them no edge. The benches now raise PD 1 ns after time zero and release it later, which is also the sequence the chip sees when PD is asserted after power-up.

Lock time lost in numerical noise
---------------------------------

The first whole-loop run at tt_1v80_27 gave lock at 827 and 963 ns, although VTUNE had reached its final value by about 350 ns. The average of VTUNE over each reference period kept wandering by up to 2.5 mV. The proportional path turns 1 ps of phase error into about 2.8 mV of that average (Icp R1 of 6 V over a 2.2 ns period), and a 20 ps time step left timing errors of that order. With a 10 ps step the wander after lock fell to 0.04 mV rms and lock came at 319 ns. The wake bench now runs with a 10 ps step.

Bias stuck off at the first enable
----------------------------------

In the first loop run NB crept up to 1.1 V and NC stayed at 0 V. The cascode gate NC was made from the PMOS bias, and the PMOS bias branch had a cascode whose gate was NC, so neither could start. The operating point of the block alone had found the working state and hidden the fault. The PMOS bias branch no longer has a cascode, and the pump sink reference is a plain diode that draws twice the input current, so NB and NC charge their gate loads in about 15 ns. The block tests of the replica amplifier, run on the earlier bias, also found a dead operating point at ss_1v62_85 with NB far above the supply unless NB and NC were given a nodeset. The stability, pump and noise testbenches, which use no nodeset, have found the working point at every corner since the change.

Tuning buffer driving VMID during the preset
--------------------------------------------

While PRESET held FILT, X and VTUNE at VMID, the tuning buffer was already enabled. Its output stage came up before its first stage and drove VTUNE to the rail, and through the VTUNE preset switch it pushed 0.55 mA into VMID, which rose to 1.45 V through its 1 kOhm source resistance. FILT followed, and the pumps started from 1.6 V instead of 0.9 V. The VTUNE switch is now closed only while BIAS_EN is low, so the buffer drives VTUNE from FILT whenever it is enabled and never drives into VMID.

OTA driving VMID during the preset
----------------------------------

With the buffer fixed, the next run still had FILT climbing from 0.89 to 1.23 V in the last 20 ns of the preset, and VMID with it. A probe on each branch of FILT showed the OTA sourcing a current that ramped to 154 uA while its bias was still coming up. With both of its inputs and its output shorted to VMID, the OTA had no feedback, so any imbalance inside it became output current into VMID. The preset now shorts FILT to X instead. The enabled OTA is then a unity-gain follower of VMID, which also discharges C1 and C2, and X and VTUNE are tied to VMID only while BIAS_EN is low.

Buffer and OTA at the rail after enable
---------------------------------------

With the preset fixed, VTUNE still sat at 1.78 V for 40 ns after BIAS_EN, and the OTA drove FILT and X to the rail as a follower. In both amplifiers a 10 uA leg charged about 1.5 pF of mirror gates (the buffer's tail and folding sources, the OTA's tail and bleed sources), so the first stage came up 70 to 100 ns after the output stage. In the OTA the cascode bias of the NMOS mirror is copied from the bleed bias, so the sink side of the output stayed off until the bleed gates were charged. The buffer's PMOS reference now runs at 40 uA. The OTA's tail and bleed devices are now at L = 0.5 um with the same W/L, which quarters their gate area, and its bleed reference runs at 20 uA. Both amplifiers now settle within about 40 ns of their bias current. The OTA's input noise at 100 kHz rose from 19.5 to 23.6 nV/rtHz at tt_1v80_27 (27.7 at ff_1v98_85) because the shorter bleed sources add flicker noise.

Start-up margin negative with BIAS_WAIT of 32
---------------------------------------------

The first run with every start-up fix gave a bias start-up margin of -7.5 ns at tt_1v80_27. The replica loops settled about 50 ns after BIAS_EN, and the dump followers, which must first absorb the pump currents of the unsettled replica loops, about 65 ns after it, while PRESET fell after 69 ns. The margin also counted the 20 mV step that the preset release puts on FILT. BIAS_WAIT is now 40 cycles, and the margin is taken at the fall of PRESET, the first step that relies on the settled loops.

Bias current halved at ss, 1.62 V, -40 C
----------------------------------------

The first wake runs at the other corners drew 3.2 mA at ss_1v62_m40 against 5.8 mA at tt_1v80_27, and every loop started late there. A supply probe on each block showed every block at about half its current. The series switch at IBIAS was a lone NMOS with its gate at VDD and its source at the 0.9 V input diode, which at that corner leaves it no overdrive, so the bench mirror delivered about half of its 20 uA. The switch is now a transmission gate, and the blocks draw their tt currents within 10 % at ss_1v62_m40.

Net pump current at ss, 1.62 V, -40 C
-------------------------------------

With the bias current corrected, the pump bench at ss_1v62_m40 gave 269 uA (mean plus three sigma of 30 samples) against the 75 uA limit, with single samples up to 288 uA in the UP state at FILT = 1.3 V. The nominal circuit was within 5 uA. In the worst sample the assist replica node sat 49 to 178 mV above FILT, so the replica PMOS, in triode with 0.3 V across it, ran at a smaller drain voltage than the assist source and set PG too low. The replica amplifier had split 5 uA tails joined by a 60 kOhm degeneration resistor, which turns any mismatch between the two tails into input offset. Doubling the width of the pump sources and of the PMOS steering switches cut the worst case to 209 uA and moved the replica phase margin at ff_1v98_85 to 44 deg. The replica amplifier now has one 10 uA tail per pair with about 61 kOhm of degeneration in each source (this note first gave 30 kOhm, which was not the drawn value). The row then reads 51 uA at ss_1v62_m40 and 38 uA at ss_1v62_85, and the replica phase margin is at least 53.7 deg.

Start-up margin at ss, 1.62 V, -40 C
------------------------------------

After the replica amplifier change the replica loops cross at 24 to 45 MHz at ss_1v62_m40, and the start-up margin there fell to -2.5 ns with BIAS_WAIT at 40 cycles, while ss_1v62_85 kept 0.5 ns. BIAS_WAIT is now 44 cycles, which moves the fall of PRESET, and the lock, about 8.8 ns later at every corner.

Metal1 islands on the generated devices
---------------------------------------

The first drawing of the pump core had 264 Magic errors, all of the minimum metal1 area rule. The device generator leaves a gate contact pad of 0.29 by 0.23 um on the unconnected side of every gate, and the script had wired only one side. A metal1 bar at least 0.4 um wide now joins the gate pads on both sides of each device. Two smaller faults were found in a test cell before the core was drawn: a via1 on a 0.23 um metal1 strip broke the via and metal2 enclosure rules, so each via now gets its own 0.26 by 0.32 um pads, and contacts at the very end of a guard ring line broke the metal1 rule, so they are inset 0.3 um from the line ends.

Pump bench cost on the extracted core
-------------------------------------

With the extracted core the pump bench took 47 to 58 CPU-seconds a sample at tt_1v80_27, so the two pump rows with 30 samples each would have cost about 135 CPU-minutes of CI. Every DC point needed dynamic gmin stepping of 800 to 1000 Newton iterations. In the HSPICE compatibility mode that the sign-off runs use, ngspice solves each point of a DC sweep from a cold start, and plain Newton iteration does not find the bias of the internal nodes of the replica amplifiers and dump followers from there. Seeded with a converged solution, the same point converges in 7 iterations, and every start gives the same operating point, so the circuit was not at fault. The bench is now one slow transient: FILT ramps at 0.1 V/ms with a corner at every 0.1 V, the PFD lines change state with 10 ns edges and 1 ms to settle, and each step starts from the last. A sample now costs about 8 CPU-seconds, and the 30-sample figures moved by less than 0.01 uA. Gear integration is used because the trapezoidal rule left the loops ringing after each state change at these step sizes (3.08 against 7.02 uA at the first point after UP to DN).

Tuning buffer over its current budget
-------------------------------------

The first circuit drew 5.89 mA at tt_1v80_27, close to the 6 mA limit, because the tuning buffer took 2.25 mA against its 1.8 mA budget, and the buffer's phase margin was 49.4 deg at ff_1v98_85. Cutting the output current alone to about 1.9 mA lowered the margin at ff_1v98_85 to 46.6 deg, and a longer output PMOS at the same current saved nothing. With the output stage at about 1 mA (PMOS 240/0.5, NMOS 120/0.18), a 1.1 kOhm zero resistor and 0.65 pF the margins were 55 deg or more, but the buffer's noise at ss_1v62_85 rose from 26.2 to 28.6 nV/rtHz, and halving the output NMOS width brought it back only at the locked corners (42.3 nV/rtHz in total at ff, 1.62 V, 85 C with high resistors and capacitors). The folding sources are now 84 um wide (86 uA) with a 0.72 pF Miller capacitor, which gives 58.0 deg at ff_1v98_85 and 17 to 20 nV/rtHz of buffer noise at every locked corner. The buffer now draws 1.37 to 1.42 mA at tt_1v80_27 against 2.29 to 2.60 mA before, and a full 0.8 V step settles in 7 to 13 ns instead of 4.5 to 9 ns.

OTA noise at sf, 1.62 V, -40 C
------------------------------

The crossed-corner run gave 53.1 nV/rtHz of input noise at 100 kHz at sf, 1.62 V and -40 C against the 40 nV/rtHz limit (OTA 50.7, buffer 15.7). The output mirror's share had doubled, which first pointed at the kit's NMOS flicker noise, but a lone nfet_01v8 diode of the mirror's size gives the same gate noise at sf, ss_1v62_m40 and tt_1v80_27 (46 to 47 nV/rtHz at 85 uA). The cause was the input pair. PMOS is the slow device at sf, and the PMOS diode loads (22.5/0.45) needed 1.31 V of source-gate voltage at 1.62 V, which left the pair 77 mV of drain-source voltage, in triode. The OTA's transconductance fell about 2.2 times, and every device behind the pair was referred to the input through that loss. The diode loads and their mirrors are now 32/0.4, which leaves the pair 0.11 V, and the output mirror is at L = 0.5 um for its own flicker noise. The input noise at that crossing is now 28.1 nV/rtHz, 31.3 at worst over the four corners and six crossings (ff, 1.62 V, 85 C), and the OTA's phase margin is at least 58.4 deg. The OTA's DC gain at 1.3 V output is still 33 to 41 dB at the 1.62 V corners against the 45 dB of the plan (23 to 39 dB before), which stands in signoff/pending.

Wake run cost
-------------

The wake bench of the first circuit (a 1 us record at a forced 10 ps step) cost 15.3 CPU-minutes a run at tt_1v80_27 and locked at 366.60 ns (-5 MHz) and 323.55 ns (+5 MHz), with the schematic core. A 730 ns record at the same step gave the same lock times to the digit, for 15.6 to 16.0 CPU-minutes with KLU, so a shorter record alone costs no accuracy. Letting the step grow under ngspice's truncation control gave lock times that wandered by tens of nanoseconds, because each rejected step moves a pump edge by a fraction of a picosecond and 1 ps of timing error moves the per-period average of VTUNE by 2.8 mV. With the truncation check relaxed (xtrtol 50) every step is the cap and the grid repeats every period: at a 10 ps cap the lock came at 366.60 ns again (16.4 CPU-minutes), and at a 20 ps cap at 357.73 and 293.20 ns (9.2 and 9.4 CPU-minutes), 8.9 and 30.4 ns early.

With the pump core extracted finger by finger (232 transistors against 54 in the schematic) a run at the 10 ps step cost 22.5 to 23.3 CPU-minutes. A profile of the first 150 ns at tt_1v80_27 put 74 % of the time in loading the devices, at 3.3 Newton iterations a step, so the time follows the number of transistors. The following were tried on the extracted core at tt_1v80_27, each against a 10 ps run of the same netlist:

- ngspice's device bypass (bypass=1) saved 19 % but skipped the VCO model's updates: the lock came at 357.7 and 601.1 ns against 395.4 and 288.9 ns.
- A 15 ps cap: the steps no longer repeat from period to period, and the per-period average of VTUNE kept wandering by 1 to 2.4 mV rms after lock, so the run never locked.
- The extracted core with the fingers of each device merged into one transistor (tcl/merge_fingers.tcl, 36 transistors, every wire capacitor kept) cost 14.0 CPU-minutes a run instead of 23. Its waveforms agree with the finger-by-finger netlist within 0.1 mV up to 390 ns, and the lock came at 410.9 and 288.9 ns against 430.9 and 291.0 ns (see "Lock decided by spikes at the band edge").

The bench now runs the merged core at the 10 ps step over a 680 ns record, which keeps 100 ns of locked record for a lock up to 560 ns after the release. The pump core's own configuration keeps Magic's finger-by-finger netlist. A run still costs about 13 CPU-minutes at tt_1v80_27, so the 6 CPU-minute target is missed, and it stands in signoff/pending.

Wake start from a floating FILT
-------------------------------

The runs above first disagreed by 25 ns at tt_1v80_27 and -5 MHz between the two netlists of the same core. In the operating point at time zero the preset switches were open, because the co-simulated sequencer's outputs start at 0 until PD first rises, so FILT floated and the solver left it at 1.30 V in one netlist and 0.84 V in the other. C1 then started with up to 0.4 V across it, and the preset, which discharges C1 through R1 (50 ns), left FILT 9 to 29 mV from VMID when it was released. In the chip PD is held long enough for the preset to discharge C1. The wake bench now sets FILT to the VMID level in the operating point (.ic), which is that state, and both netlists then reach the preset release within 0.1 mV of each other.

Lock decided by spikes at the band edge
---------------------------------------

At tt_1v80_27 and -5 MHz the per-period average of VTUNE approaches its final value at about 0.05 mV/ns, and between 385 and 450 ns it carries spikes of 2.0 to 2.7 mV every 8 to 10 periods, in both netlists of the core. The last spike above 2 mV sets the lock, so a difference of a few hundredths of a millivolt moves it by one spike, 20 ns. After 470 ns the averages stay within 0.3 mV. Through this window UP and DN rise within one 10 ps step of each other. The same run at a 5 ps step (26.7 CPU-minutes) approaches smoothly, without spikes, and locks at 359.95 ns against 410.92 ns at 10 ps, so the spikes are an error of the time grid while the phase error is smaller than the step. The 10 ps runs therefore place the lock late by up to about 50 ns, which errs on the side of the limit. The 5 ps step would double the cost of every wake run, so it is not used in CI.

Net pump current with other mismatch draws
------------------------------------------

With the merged pump core the mismatch samples draw one value a device instead of one a finger. The two are alike in distribution, because the kit scales each device's threshold spread with its whole gate area, but the 30 samples are other draws. The CI run then gave 98.8 uA at ss_1v62_m40 (mean plus three sigma) against 41.5 uA from the finger-by-finger netlist. Two samples carry it, 128 and 86 uA in the UP and both states, and the same two give 68 and 50 uA at ss_1v62_85 and 20 and 18 uA at tt_1v80_27. The nominal circuit gives 6.2 uA at ss_1v62_m40. The cold slow corner has been the weak one of the replica loops before (see "Net pump current at ss, 1.62 V, -40 C"), and the 41.5 uA figure owed part of its margin to its draws. In sample 2 at ss_1v62_m40 (the same bench with more nodes saved) both replica nodes sit above their targets, REP_A by 57 to 163 mV over the FILT ramp and REP_M by 47 mV, while both PG nodes stay at 0.34 to 0.37 V, so neither replica amplifier regulates although its inputs ask for a higher PG. The amplifier's input pairs carry about 61 kOhm of source degeneration, so their transconductance is close to 1/R, 16 uS, and every current error behind the pairs (the folded mirrors of 1 to 2 um2, the diode loads and the x4 output mirrors) is referred to the input at about 61 mV per uA. A copy of the same sample with the folded mirrors at sixteen times their gate area and the same W/L gave 35 uA instead of 128, with the replica node still 60 to 100 mV above FILT, so the mirrors are one part and the degeneration is the cause. Less degeneration, with the Miller compensation made again for the replica loop's margin, was the mend (next section).

Replica amplifier with less degeneration
----------------------------------------

The degeneration is now 10 kOhm in each source, so a microampere of mirror error reads as about 20 mV at the input (R plus 1/gm) instead of 60 to 80 mV. The 0.3 V that the old resistors dropped had also left both tails in triode at a 0.9 V input at ss_1v62_m40, and with that drop gone 10 uA tails would have drawn about 13 uA more in each amplifier at tt_1v80_27, so the tails are 7.5 uA. The NMOS pair is 8/1 (threshold spread 2.7 mV against 5.5 mV by the kit's mismatch parameters), the folded mirrors are 4/1 regular NMOS and 8/1 lvt PMOS, and the NMOS half of the output mirror is regular rather than lvt, because the kit gives regular devices about 1.6 times less threshold spread. The Miller capacitor is 0.81 pF (0.25 pF before) and the zero resistor 4.8 kOhm. On the same 30 samples the row reads 38.4 uA at ss_1v62_m40 (98.8 before), 30.2 at ss_1v62_85, 33.4 at tt_1v80_27 and 30.1 at ff_1v98_85, and samples 2 and 8 fall below 25 uA. In a probe deck run outside CI and not kept in the project, an ideal amplifier in place of both gave 36.5 uA at ss_1v62_m40 on the same samples, so what is left is the pump core's own mismatch. The replica phase margin is 55.9 deg at worst (ff_1v98_85, 51.5 before), and the bias start-up margin at ss_1v62_m40 is 6.7 and 8.8 ns (+5 and -5 MHz). These figures come from signoff sim on the merged extracted core with the previous PFD. Three other variants were dropped. With every mirror enlarged, the output mirror at L = 1 um included, the mirror pole cost about 11 deg of replica margin at ff_1v98_85. A PMOS bias branch at half its current slowed the start-up by about 17 ns. With 15 to 20 kOhm of degeneration and a scaled capacitor the margin was only 45 to 50 deg.

PFD reset without the delay cell
--------------------------------

The reset of the first PFD passed through a kit delay cell, and the reset window was 433 ps at tt_1v80_27 against the planned 150 to 250 ps. With the delay cell gone the flip-flops' own reset path set the window: 281 to 296 ps at tt_1v80_27, 442 to 500 ps at the slow corners and 190 to 202 ps at ff_1v98_85 on the extracted core, because the NAND gate, the AND gate and the flip-flops' reset-to-output delay all slow down at the slow corners. A shorter reset path around the kit flip-flops could not be used. At ss_1v62_m40 their clock-to-output and reset-to-output delays together exceeded half a period of FB at twice the reference, and edges were lost. The same runs showed UP and UPB 59 to 101 ps apart on the extracted load, against 20 ps, because the line drivers were sized for the estimated load.

The PFD now has set stages of its own. Each is a dynamic stage with a weak keeper, set by its clock edge and cleared by a reset detector. The detector watches a small ramp node that is precharged while either state is clear and discharged by about 0.5 mA once both are set, so the window is the gate delays plus a ramp time set by a 20 uA bias leg and a 20 fF capacitor. The detector also gates both lines through a NOR gate, so the lines fall without waiting for the state nodes. The NOR gate slows down more at the slow corners than the inverters that start the ramp, and the two effects cancel. The line drivers are larger, about 125 ps from 20 to 80 % at ss_1v62_m40 on the extracted lines. On a PFD testbench run outside CI and not kept in the project, with the extracted pump core as load, the window is 193 to 204 ps at the four corners and UP against UPB within 6 to 23 ps. In the wake bench at tt_1v80_27 (signoff sim on commit ee4c984, merged extracted core) the window is 193 and 186 ps (-5 and +5 MHz), the lock comes at 324.5 and 278.0 ns against 408.7 and 267.2 ns with the old PFD, the VTUNE ripple is 16.5 and 29.0 mV against 65.1 and 41.4 mV, and the supply current is 5.37 mA against 4.92 mA. Most of the added current charges the larger line drivers at 456 MHz.

In the CI run on commit dcbb3ac, with the mended replica amplifier and the wake bench at start phase 0.375, the window is 186 to 203 ps at the four corners, the supply current 5.37 mA at tt_1v80_27, and the power-down current 3.0 uA at ff_1v98_85 against 0.94 uA with the first PFD. Where the added leakage flows has not been looked into. The line skew in lock, which the wake bench now prints, is 4.6 to 15.0 ps except at ss_1v62_m40, where it is 21.2 and 24.4 ps against 20 ps, and it stands in signoff/pending. The start-phase sweeps were run again on this circuit, and the slowest lock moved from tt_1v80_27 at phase 0.25 (408.7 ns) to ff_1v98_85 at phase 0.375 (379.9 ns).

PFD line skew
-------------

The wake bench now prints the skew between each pump line and its complement in lock. In the CI run on commit dcbb3ac it is 4.6 to 15.0 ps at tt_1v80_27, ss_1v62_85 and ff_1v98_85, but 21.2 and 24.4 ps at ss_1v62_m40 against the planned 20 ps. The true line passes an inverter and the complement a transmission gate, and the two paths do not track over temperature. On the PFD testbench outside CI, at zero phase error, the complement's rising edge after a falling UP is 13.5 ps late at ss, 1.62 V, -40 C and 11 ps early at ss, 1.62 V, 85 C, so resizing the transmission gate moves one corner out as the other comes in. The loop's static phase error at the cold corner adds a few picoseconds more. A complement path that tracks the true one, for example a second inverter stage on both sides with the crossing pair doing the alignment, has not been tried, and the skew stands in signoff/pending.


OTA margin read high by voltage injection
-----------------------------------------

The stability bench broke each loop with a series voltage source at an amplifier's input gate. At the OTA's inverting input this is not a high-impedance break, because X carries about 0.3 pF (route, pump output, switch junctions, the replica amplifier's input and C2 towards FILT) against the 70 fF at the gate, so the measured gain was T(1 + k) + k with k near 0.23 and the margin read 8 to 12 deg high. Each loop is now measured twice, with the series source and with a shunt current source at the same gate, and the two are combined by Middlebrook's formula, which holds for any impedances on either side of the break. On commit 4b78584 the OTA's margin is 50.7 deg at tt_1v80_27 and 50.3 deg at ss_1v62_85 against 62.4 and 61.2 deg by voltage injection. The buffer and dump follower breaks sit at low-impedance nodes and move by less than 2 deg. The bench prints both figures for every loop.

Steering switches at mid-rail
-----------------------------

At ss_1v62_m40 with the pump output at 0.9 V each steering gate passed its 500 uA through one device with 0.33 V across it, because both halves of a gate of regular 1.8 V devices sit at threshold there. Seven times the old widths still dropped 0.20 V. The half that conducts at mid-rail is now lvt: the source-side PMOS at 0.35 um, the least length of the lvt PMOS, and the sink-side NMOS, each with a replica switch of a quarter of its width. At 96 um (PMOS) and 144 um (NMOS) the drop was 91 and 88 mV on the schematic core, but the switch gates tripled the load of each PFD line, from about 80 to 260 fF at tt_1v80_27. With the old line drivers the per-period averages of VTUNE then swung through about 350 mV in a limit cycle at +5 MHz and tt_1v80_27, and with the drivers three times larger it locked (293.2 ns) but drew 6.60 mA against the 6 mA row. The switches are now 48 um (PMOS) and 96 um (NMOS). On the merged extracted core at ss_1v62_m40 and 0.9 V the drop is 154 mV across the source gate and 103 mV across the sink gate (the pump bench with the switch nodes saved, run outside CI), so the 0.1 V aim is missed and stands in signoff/pending.

Replica loop after the lvt switches
-----------------------------------

The lvt replica switches add capacitance at the replica node, and the main replica loop kept only 35.3 deg at tt_1v80_27 (combined injection, 40.9 deg by voltage injection alone). A larger Miller capacitor alone raised it slowly (46.1 deg at 1.57 pF, 48.0 deg at 2.3 pF), and the loop kept crossing at about 110 MHz. The 4.8 kOhm zero resistor was the cause. With the larger capacitor it placed the zero low enough that the path through the capacitor set the crossing, and a 6.9 kOhm resistor left no margin at all. With 1.17 pF and 3.2 kOhm the loop crosses at 55 MHz with 80.7 deg at tt_1v80_27 and 66.2 deg at ff_1v98_85 on the full-width switches, and 81.9 and 67.9 deg on the switches as built.

Redrawn switch rows
-------------------

The switch rows are now mirrored per pump, so each pump's switches sit beside its own buses. Separate cascode-to-sink tracks for each column first split SC into eight nets and failed LVS, so SC and RC now run along the sink row with a short strap from each cascode column. Via2 arrays on 0.2 um tracks first drew no cut, which left the VDD and VSS buses open. Every array now has at least one cut. The first redraw had 5.6 to 7.4 Ohm in the sink paths, mostly from the output's detour through the side bus and single cuts on the cascode straps, and the output now has a metal3 strap beside the switches. When the lvt switches were halved, the 4 um metal3 straps over the source switches came within 0.3 um of their neighbours, and their width now follows the device width.

Lock figure and the time grid
-----------------------------

The lock criterion sits at the scale of the simulator's timing error, because 1 ps of pump timing moves a per-period average of VTUNE by about 2.8 mV. The wake bench now takes its time-step setting as two parameters, reltol and a step cap, and `make wake-step` runs it at tt_1v80_27 and ss_1v62_m40 at both offsets for each setting and writes runs/wake_step.csv. Each run is stopped once every per-period average has stayed within 2 mV for 110 ns, which ends the record 120 to 240 ns earlier than the old 680 ns and gave the same lock figures as the full record in the runs compared. On commit 08297fb, against reltol 1e-4, the old 10 ps cap (with the default reltol of 1e-3) was within 6.7 ns, and reltol 3e-4 was 4.3 to 15.5 ns off at three of the four cases and 158 ns late at ss_1v62_m40 and +5 MHz. At reltol 3e-4 the per-period averages jump by 1 to 2 mV from one period to the next, while at 1e-4 they approach smoothly.

reltol 1e-4 is not a converged reference everywhere either. `make wake-step` on commit ed82f09 (BIAS_WAIT 56) ran reltol 1e-4, 5e-5 and 2.5e-5 at tt_1v80_27 and ss_1v62_m40, both offsets. At tt_1v80_27 and -5 MHz all three gave 353.30 ns. At +5 MHz 1e-4 and 5e-5 agree (327.88 ns) and 2.5e-5 is one reference period earlier (325.72 ns). At ss_1v62_m40 each halving moves the lock by one or two periods: 280.19, 275.85 and 278.02 ns at +5 MHz, and 326.71, 322.28 and 317.84 ns at -5 MHz, so no setting tried there is a reference in the sense of a halving that moves the lock by under 2 ns, and reltol 1e-4 is 8.9 ns (2.8 %) from the finest run at ss_1v62_m40 and -5 MHz and within 2.2 ns elsewhere. The per-period averages there approach the 2 mV bound slowly and the wander after lock reaches 1.8 to 2.0 mV, so a few hundredths of a millivolt decide which period is the last outside the bound. In the record of commit 4b78584 a ringing peak read 2.02 mV at 1e-4 and 1.77 mV at 5e-5 at +5 MHz. Changing reltol within a run, loose until the pumps start and tight after, has no effect, because ngspice takes its tolerances when the transient starts and keeps them across a resume.

Device bypass (ngspice's bypass option, which skips a device's evaluation when its terminal voltages have not moved) saved 15 to 20 % of CPU time at reltol 1e-4, but moved the lock by one or two periods against the same reltol without it (284.52 against 280.19 ns at ss_1v62_m40 and +5 MHz), and with reltol 2e-4 it was 41 ns late at ss_1v62_m40 and +5 MHz. CI keeps reltol 1e-4 without bypass, one wake run of which costs 17.4 CPU-minutes at tt_1v80_27 and -5 MHz with two other ngspice runs on the machine (GNU time around `signoff sim`, commit 495075a). The 8 CPU-minute aim and the 1 % agreement with a converged reference both stand in signoff/pending.

Wake run stopped before its lock had held
-----------------------------------------

In the bypass run at ss_1v62_m40 and -5 MHz on commit ed82f09 the deck ended its record while the post script found the lock held for only 73.1 ns of the 100 ns it asks, so the run gave no lock figure. The deck took its periods from the reference source's own edges and averaged with meas avg, while the post script takes the crossings of REF at the pin, about 50 ps later, and a trapezoidal mean of the finished record. Near the 2 mV bound the two disagreed on one period by 0.13 mV. The deck now finds each rising crossing of REF at half the supply, as the post script does, and takes each period's mean from the trapezoidal integral of VTUNE. Averages taken this way while the run is stopped still differed from those of the finished record by up to 0.25 mV in a test deck with a large ripple, for a reason not found, so the deck stops once every average has stayed within 1.7 mV for 101 ns.

PFD lines from matched inverter chains
--------------------------------------

Each pump line and its complement now come from inverter chains of equal depth after a split, with one PMOS to NMOS ratio, in place of an inverter against a transmission gate. Chains fed from GU and its inverse left the complement a whole stage late, 30 to 90 ps at the slow corners, and its set and reset edges disagreed by up to 45 ps at ss_1v62_m40, because the extra inversion is an NMOS edge for one and a PMOS edge for the other. The complement now splits off through a fast inverter at a fanout below one, and the true pre-driver is made smaller to absorb that stage. A cross-coupled latch near the line drivers' size stopped the lines switching at the slow corners inside a 200 ps pulse, and weaker ones did not reduce the rise and fall asymmetry, so the latch is gone. The drive ratio of PMOS to NMOS moves by about 0.3 between ss_1v62 and ff_1v98 and acts on the line drivers' delay (about 100 ps at ss), and it only cancels where the pre-drivers are as slow as the line drivers. Pre-drivers that slow swallowed the pulses at ss_1v62_85 (reset width 67 to 73 ps). On the pfd bench with the previous core the new driver leaves -10.2 to -14.0 ps of skew at the four corners against 5.7 to 20.9 ps before, so the 10 ps aim is not met. Its complement pulses are about 20 ps wider than the true ones at ss_1v62_85, which moved the charge balance of the main pump there from -1 to 26 ps. With 0.18 um PMOS edges about 25 % slower at ss_1v62_m40, the reset width there rose from 245 to 295 ps until the QU and QD inverters were widened, and the ramp capacitor was made 3.3 um square for the narrowest window at ss_1v62_85.

On the redrawn core, in CI on commit 7acb91b, the loop did not lock at ss_1v62_85 at either offset. The per-period averages of VTUNE swung by up to 0.5 V with a period of eight reference periods, about 57 MHz. On the pfd bench the reset window there was 138 ps, and the difference of the UP and DN high times moved 2.4 ps for each picosecond of phase error, so the detector's gain near lock was far above its average over 40 ps, and the loop was pushed towards the reference rate, where the sampling leaves no phase margin. The ramp capacitor is now 4 um square, about 32 fF. The pfd bench then reads a 202 ps window and a width gain of 1.7 at ss_1v62_85, and 245 ps at ss_1v62_m40.

Power-down current of the second PFD
------------------------------------

An operating point of a copy of the standby deck at ff_1v98_85, with the PFD on its own supply and every device current saved, gave the same 3.0 uA as the bench, so the current is static leakage. Of it 2.77 uA flowed through the PFD's PMOS devices that power-down leaves off: 0.63 uA through each UP and DN line-driver PMOS (20 um at L = 0.15 um), 0.47 uA through each buffer PMOS before them, 0.14 uA through each QU and QD inverter PMOS and 0.10 uA through each PMOS of the cross-coupled pair. At ff, 1.98 V, 85 C a PMOS of the kit leaks about 45 nA per um of width at L = 0.15 um and 0.2 to 1.5 nA per um at 0.18 um. Every PMOS of the PFD that power-down leaves off is now at L = 0.18 um, and the PFD then leaks 20 nA. The standby bench reads 0.25 uA on the previous core.

Locked ripple
-------------

The locked VTUNE ripple did not fall with the redrawn core and the matched PFD lines. In CI on commit 9c0de64 it is 21.7 to 110.0 mV peak to peak against the 20 mV aim, 107.5 mV at ss_1v62_m40 and -5 MHz. The waveforms of that run were read by a script outside the project, over 36 locked periods. UP rises 31.3 ps before DN on average, and the UP pulse is 285 ps wide against 242 ps for DN, so for about 40 ps of every period one pump works alone and puts about 20 fC on FILT. FILT then swings 192 mV peak to peak, and the buffer passes 107 mV of it to VTUNE. At ss_1v62_85 and -5 MHz the offset is the same (31.3 ps, FILT 111 mV, VTUNE 38 mV), at ff_1v98_85 and +5 MHz DN leads by 65 ps (FILT 142 mV, VTUNE 31 mV), and at tt_1v80_27 and -5 MHz, the largest ripple (110.0 mV), DN leads by 49 ps (FILT 228 mV). A static offset of this size is what the loop needs to cancel a net charge that the pump core delivers inside the reset window at zero phase error. The pfd bench reads that balance as 32 to 35 ps at the slow corners and -6 to -9 ps at tt_1v80_27 and ff_1v98_85, with the pump outputs at 0.9 V. The line skew adds to it where a complement switches late. The ripple is not mended. It stands in signoff/pending.

Start-up margin with the slower replica loops
---------------------------------------------

BIAS_WAIT went from 44 to 52 cycles for the 15 ns aim, which gave 23 to 33 ns of start-up margin on commit 08297fb. The larger Miller capacitor of the replica amplifiers (see "Replica loop after the lvt switches") slows the replica loops, and in CI on commit 9c0de64 the margin is 9.0 and 11.4 ns at ss_1v62_85 and 13.3 ns at ss_1v62_m40 at +5 MHz, 15.7 to 31.6 ns elsewhere. BIAS_WAIT is now 56 cycles, which the lock budget allows, and starts the pumps 8.8 ns later. On commit ed82f09 the margin is 21.9 and 24.6 ns at ss_1v62_m40 and 37.8 and 40.4 ns at tt_1v80_27 (`make wake-step`, reltol 1e-4).

Loop margin at the slow corners
-------------------------------

The first runs of the model bench (`signoff sim signoff/loopfilter.toml model` at the four corners on commit 837be6a) gave a loop phase margin of 57.8 deg at tt_1v80_27 and 58.0 deg at ff_1v98_85, but 42.7 deg at ss_1v62_m40 and 28.5 deg at ss_1v62_85, each at the 450 MHz end, against the 50 deg row. The closed-loop bandwidth is 34.5 to 84.1 MHz. The model takes the detector's charge per picosecond of phase error from the pfd deck, and at the slow corners that is 1.14 and 1.42 fC/ps, 2.3 and 2.8 times the 0.5 fC/ps of a 500 uA pump that the loop budget assumed (see "Locked ripple" and the pfd table of the datasheet for its two causes). The crossover then moves from about 20 MHz to 40 to 50 MHz, where the C2 pole near 100 MHz, the half-period sampling delay and the OTA's second pole take most of the margin that the R1-C1 zero gives. The transistor wake runs at those corners ring about their final value near the 2 mV bound (see "Lock figure and the time grid"), as a loop with this margin would. Lowering R1 alone moves the crossover down but also the zero's share of it. A detector gain nearer 0.5 fC/ps at the slow corners, that is, pulses wider than their own edges and less charge stored at each break of the steering gates, has not been tried. The network was changed instead (see "Network for the measured detector gain").

Agreement bench outside CI
--------------------------

The agreement bench runs the same block characterisation and the model's lock as the model bench, then one transistor wake run at the same corner, start phase and offset, and compares the two. At the present wake cost (see "Lock figure and the time grid") its four transistor runs add about 80 CPU-minutes to the 190 that CI takes with the model bench and its fault, which passes the 200 CPU-minute limit. It is therefore run by `make model BENCH=agreement`, which writes runs/agreement.csv with the commit, and the model_agreement row stands in signoff/pending until one wake run costs about 10 CPU-minutes. On bd53825, 0046097 and 4681d61 CI took 131, 148 and 152 CPU-minutes with nothing else on the machine, a wake run about 10 to 12 of them with four at once, and the bench's four wake runs and block runs would add about 55 CPU-minutes, past the 150 CPU-minute goal, so it stays outside CI.

Model start from the rails
--------------------------

The model's sweep of start phases on the network of 3d8b042 did not lock within 900 ns at ff_1v98_85, +5 MHz, at four of the eight phases. After the first pulses X sat at the upper rail and FILT at the lower one, then the two swapped, and VTUNE went from one rail to the other every 60 to 70 ns without settling. The transistors lock in that case at phase 0.0 in 304.0 ns (`signoff sim` of the wake bench with start_phase set, on the deck of ea9a164). The same state later held the model's chirp at VTUNE = 24 mV for its whole record at ff_1v98_85 with a capacitor at X (see "Late lock at fast transistors and -40 C"), and the chirp figure read 0 %. The cause is in the model: with FILT at its clamp the OTA's limited current was still applied, and its share through C2 kept X at the rail. The OTA's current is now zero where it would drive FILT past its range, and the model then leaves the rails within about 100 ns. The chirp figure also fails where a ramp does not cover its span within 20 %, so a loop stuck at a rail can no longer read as a straight line. With the parameter files of 2bc10c3 the change moves none of the model bench's figures.

R1 fault aimed at the chirp
---------------------------

The planted R1 fault was first aimed at loop_phase_margin, and CI on commit bc45a73 failed it, because that row already misses at the slow corners without the fault and so can catch nothing. With R1 at a tenth of its length the model bench reads a margin of 11.0 to 26.0 deg at the four corners, a bandwidth of 13.2 to 19.6 MHz, which still meets loop_bandwidth, and a chirp deviation of 112.6 to 146.6 % (signoff sim of the model bench on a patched copy of 1d486cf). The fault was therefore aimed at chirp_linearity, which every corner meets without it. Since the network change (see "Network for the measured detector gain") loop_phase_margin is met at every corner, and the fault is aimed at it again: R1 drawn at a tenth of its 12.9 um length is about 1.1 kOhm with its contact ends, and the model, with the parameter files of 2bc10c3 and R1 scaled by that ratio, reads 9.1 to 22.4 deg.

Sequencer setup at the slow corner
----------------------------------

The first flow run of the sequencer at 462.5 MHz missed setup at the slow corner (the kit's ss_n40C_1v60 library with a 5 % derate) by 0.15 ns at best and by up to 1.06 ns in other runs. Clock to output and setup of a flip-flop there take more than half the 2.16 ns period, and the binary counter with its compares needed more than the two gate levels that remain. The waits are now counted by a 6-bit LFSR whose end states are decoded one state early into a flip-flop, the LFSR is cleared rather than held once the pumps are on, and PRESET comes through an inverter from a reset flip-flop, which is about 0.4 ns faster at its output than the kit's set flip-flop. The outputs move at the same REF edges, and the flow now reads 0.094 ns of setup slack.

Network for the measured detector gain
--------------------------------------

With the detector gains of the pfd deck, 0.68 to 1.42 fC/ps over the corners, the network of the plan put the crossover of the slow corners near the C2 pole (see "Loop margin at the slow corners"). A crossover that suits the whole spread needs a smaller R1 and, for the zero, a larger C1. The candidates were scaled from the parameter files of e6af3f0 and run on the model alone (`make model BENCH=gain` and `BENCH=lock`, start phase 0.375, both offsets, every corner):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - R1, C1, C2 at tt_1v80_27
     - Worst loop margin
     - Least bandwidth
     - Slowest model lock
     - Largest chirp deviation
   * - 12.0 kOhm, 4.2 pF, 0.135 pF (plan)
     - 28.5 deg
     - 34.5 MHz
     - 346.7 ns
     - 0.16 %
   * - 6.0 kOhm, 8.4 pF, 0.17 pF
     - 57.6 deg
     - 15.2 MHz
     - 391.0 ns
     - 0.60 %
   * - 6.6 kOhm, 6.3 pF, 0.135 pF
     - 55.8 deg
     - 17.3 MHz
     - 360.0 ns
     - 0.41 %
   * - 7.2 kOhm, 6.3 pF, 0.135 pF
     - 53.3 deg
     - 18.5 MHz
     - 357.7 ns
     - not run
   * - 8.4 kOhm, 10.5 pF, 0.135 pF
     - 48.7 deg
     - 20.0 MHz
     - 459.7 ns
     - not run

The first candidate was built (commit c7acd3e). Its lower bandwidth lengthened the lock on transistors (357.7 ns at ss_1v62_85, -5 MHz, against 331.1 ns with the plan's network), and a wake run at tt_1v80_27, -5 MHz had not locked 520 ns into its record when it was stopped, so the second candidate, with a zero at 3.8 MHz, replaced it (commit eeb0e89). Both lowered the OTA's own margin in its network (next section). No row asks for the stretch bandwidth of 20 MHz at every corner, and no network tried kept it at ff_1v98_85 together with 50 deg at ss_1v62_85.

OTA margin with the smaller R1
------------------------------

With R1 at 6.6 kOhm and C2 at 0.135 pF the stability bench read 43.96 deg for the OTA in its network at ff_1v98_85 against the 45 deg row (52.2 deg with the plan's network, CI on b265790), and 47.4 to 50.6 deg at the other corners (signoff sim on eeb0e89). Seen from the OTA, the network's admittance 1/R1 + s C2 between FILT and X, against the 0.31 pF at X, puts a pole and a zero in the OTA's loop gain, at about (cfilt + cx) / (R1 (cfilt cx + C2 (cfilt + cx))) and 1 / (R1 C2), 77 and 179 MHz here. Their lag at the OTA's crossover of a few hundred MHz grows as the smaller R1 moves the pair up towards it. A larger C2 brings the two closer, and a capacitor at FILT lowers the crossover. On copies of eeb0e89 run outside the project's history (stability bench at tt_1v80_27 and ff_1v98_85), C2 = 0.175 pF gave 48.5 deg at ff_1v98_85, 0.2 pF 50.6 deg, 0.3 pF from FILT to VSS alone 46.2 deg, and C2 = 0.175 pF with 0.3 pF at FILT 51.2 deg, for a loop margin of 51.9 deg at ss_1v62_85 on the model against 55.8 deg. The network became R1 = 6.6 kOhm, C1 = 6.3 pF, C2 = 0.175 pF and CF = 0.3 pF (commit 2bc10c3), and was changed again for the fast corners (see "Late lock at fast transistors and -40 C").

Truncation factor of the wake runs
----------------------------------

ngspice lowers its truncation factor trtol from 7 to 1 when a deck holds XSPICE devices, and the wake deck holds the sequencer's bridges and d_cosim. The wake bench now takes the factor as a parameter (wake_trtol, 0 for ngspice's own setting). On eeb0e89 at -5 MHz (`make wake-step`, runs/wake_step.csv) trtol 7 with reltol 1e-4 cost 775 and 845 CPU-s against 1137 and 1528 at trtol 1, and gave the same lock at tt_1v80_27 (426.43 ns at reltol 1e-4 and 5e-5 either way), but 424.21 ns at ss_1v62_m40 against 337.79 ns at trtol 1 and 335.57 ns at reltol 5e-5. The factor stays at ngspice's setting.

Wake runs at reltol 2e-4
------------------------

With R1 at half its former value, 1 ps of pump timing moves a per-period average of VTUNE by about 1.5 mV instead of 2.8 mV, and the lock figure depends less on the time grid. On 2ba8265 (`make wake-step`) reltol 2e-4 gives 422.0, 291.03, 326.71 and 306.2 ns at tt_1v80_27 and ss_1v62_m40, -5 and +5 MHz, against 422.0, 288.86, 331.14 and 306.2 ns at reltol 5e-5, and reltol 1e-4 gave 422.0 and 324.49 ns at the two -5 MHz cases on a copy of the same circuit (signoff sim). On the earlier network reltol 2e-4 with device bypass had been 41 ns late at ss_1v62_m40, +5 MHz. CI's wake runs now use reltol 2e-4, which costs 15.0 to 20.8 CPU-minutes a run with eight runs on eight cores, against 22.5 to 28.7 at reltol 5e-5. The 4.43 ns (1.3 %) at ss_1v62_m40, -5 MHz misses the 1 % aim and stands in signoff/pending.

Lock tail at the typical corner
-------------------------------

On the present network the transistors lock at tt_1v80_27, -5 MHz in 422.0 ns and the model in 362.2 ns, 14.2 % apart, against 1.9 % with the earlier network. The per-period means of VTUNE show where (eeb0e89, reltol 1e-4): after the saturated start both undershoot the target, the transistors by 132 mV at 231 ns after the release and the model by 188 mV at 218 ns, and from there the model recovers with a time constant of about 26 ns and the transistors with about 66 ns. The transistors then overshoot by 6.4 mV and take until 422 ns to stay within 2 mV, the model by 3.6 mV. Through the recovery FILT swings from 0.31 to 0.68 V within each reference period on transistors, below the OTA's 0.5 V range for part of every period. A finer OTA gain table (13 levels from 0 to 2 V, gain 123 at 0.3 V against the 200 that the old table interpolated) did not move the model's lock (362.16 ns either way). The model's pump currents come from DC sweeps with the replica loops and dump followers settled, while on transistors the assist pump's replica loop cannot follow FILT within a period; that this is the cause has not been shown. In CI on c7e60f6 the same comparison gives 14.2 % at tt_1v80_27 and 28.1 % at ff_1v98_85, where the transistors overshoot by 26.7 mV at 350 ns after the release and lock at 504.0 ns against 362.2 ns on the model. A larger C1 (8.4 pF, zero at 2.9 MHz), which the model gave 53.3 deg and locks of 349 to 382 ns, locked at 430.9 ns (tt_1v80_27) and 464.1 ns (ff_1v98_85) at -5 MHz on transistors (signoff sim on a copy of 5e48925 with two more C1 units, outside the project's history), 19.0 and 17.7 % from the model, and was not kept. The agreement bench has not been run on the present network (signoff/pending).

Detector charge in the loop
---------------------------

The model's lock misses the transistors' by 14.2 % at tt_1v80_27 and 28.1 % at ff_1v98_85 (-5 MHz, start phase 0.375, CI on c7e60f6). To find the cause, the wake bench was run at those two cases on a copy of 4e07419 with zero-volt sources in series with the main pump's output, the assist pump's output and the OTA's output, and X saved (signoff sim, outside the project's history; the locks came out at 422.0 and 503.99 ns as in CI, so the probes changed nothing). The model was run with the same per-step record.

In lock the two disagree at the pump lines, not in the network. On transistors DN rises 47 ps (tt_1v80_27) and 83 ps (ff_1v98_85) before UP at the lines, against about 6 ps where the pfd bench, with X and FILT held by sources, gives no net main charge (FILT held at 0.58 V, the locked level), and 10 to 15 ps in the model. The lone DN pulse lifts X, which swings from 0.859 to 0.998 V within each period at tt_1v80_27 (13 mV in the model), FILT from 0.51 to 0.66 V, and the OTA's output current from -135 to +107 uA. The assist pump sinks 72 fC (tt_1v80_27) and 88 fC (ff_1v98_85) a period from FILT, so the OTA supplies 32 and 40 uA on the average and X sits 9 and 15 mV below VMID. The main pump's charge a period against the line offset falls at 0.42 and 0.37 fC/ps in the lock tail against 0.66 to 0.69 fC/ps in the pfd bench at tt_1v80_27. With that lower gain the transistors ring slowly about the target (a half period of about 120 ns at ff_1v98_85 against 87 ns in the model) and overshoot by 27 mV there, which sets their late lock. The offset is also the cause of the locked ripple (see "Locked ripple").

The held-output pfd bench shows the mechanism. With VMID at 0.9 V and X held at 0.8, 0.9 and 1.0 V the main pump's charge a period at zero offset is +45.0, -5.8 and -52.7 fC at tt_1v80_27, about 0.49 pF times the distance of X from VMID, and 0.62 pF at ff_1v98_85 and 0.14 pF at ss_1v62_m40, the corner where model and transistors agree. While a half of the pump is off its steering node sits at the dump level, which the dump follower holds at VMID, and at turn-on that node and the current device's drain move to X. FILT held at 0.3 to 1.3 V moves the main pump's charge at zero offset by 6 fC at most. In the loop the half that turns on second meets X lifted by the first, so part of each picosecond of lead is taken back, and the static tables and the pfd bench's charge at X = VMID, which is all that the model carries, cannot show it.

A model term was tried on a copy of the model, not kept: at each turn-on of a half, a charge C (VMID - X) into X, with C half the per-period figure of the corner. At -5 MHz it brought the model to 408.7 ns at tt_1v80_27 (-3.2 %), 481.8 ns at ff_1v98_85 (-4.4 %) and 331.1 ns at ss_1v62_m40 (+1.4 %), and with the same term on the assist pump against a dump node lagging FILT by 5 ns to 399.8 and 464.1 ns. At +5 MHz it moved the model from 278.0 to 358.2 ns at tt_1v80_27 against 291.0 ns on transistors (-4.5 % to +23 %) and from 325.7 to 436.3 ns at ff_1v98_85 against 382.1 ns. Runs of the pfd bench at tt_1v80_27 with a 500 ps lead at X = 0.8 and 1.0 V split the figure by half: the half that turns on first carries 0.36 to 0.41 pF with either half first, the second 0.15 to 0.26 pF, so the charge is not a fixed capacitance per half but also grows while a half conducts alone; with 0.26 pF for the sink half and 0.15 pF for the source half the model gave 415.3 ns (-1.6 %) at -5 MHz and 332.2 ns (+14.2 %) at +5 MHz at tt_1v80_27.

A pfd deck with the pump outputs free gives the loop's figures directly. A deck of the pump core with its replica amplifiers and dump followers, the PFD, the OTA, the network, the buffer, the open preset switches and VMID through 1 kOhm, with zero-volt sources at the pump outputs, FILT started at a level by an initial condition and the pfd bench's reference and feedback windows, was run at the four corners (signoff sim on a copy of 4e07419, outside the project's history, 88 to 100 CPU-s a run with eight at once). At tt_1v80_27 and FILT = 0.58 V it puts the main pump's zero at a line offset of -45 ps, its slope at 0.40 fC/ps, the assist pump's charge at -63 to -86 fC a period and X swinging by 0.13 to 0.16 V within a period, as the wake run did; the same deck with VMID held by an ideal source gave the same charges within 1.2 fC. With FILT at 0.5 and 1.3 V, the two ends of the tuning range, and offsets from -120 to +80 ps, the main pump's charge is zero at -54.3 and -22.3 ps with a slope there of 0.36 and 0.51 fC/ps at tt_1v80_27, and at -90.8 and -51.1 ps with 0.30 and 0.32 fC/ps at ff_1v98_85, against 0.67 to 0.69 fC/ps near zero offset in the held-output bench at both corners. At the slow corners, where X moves the charge least, the zero lies at +18.8 to +34.6 ps and the slope is 1.03 to 1.36 fC/ps, close to the held bench's 1.12 and 1.40 fC/ps.

The model's loop gain takes the held bench's slope. With the slope and zero of the free-output deck at each end of the range (the gain bench on the corner's parameter file with that table in place of the pfd bench's, outside the project's history) the loop would have 10.07 MHz and 53.4 deg at tt_1v80_27 and 8.65 MHz and 43.7 deg at ff_1v98_85, against the 12 MHz of loop_bandwidth and the 50 deg of loop_phase_margin, and 32.0 to 52.8 MHz with 54.3 to 60.8 deg at the slow corners. The rows are met in CI on the held bench's gain, and the circuit is likely to miss both at tt_1v80_27 and ff_1v98_85; this stands in signoff/pending (loop_gain_in_situ). Two mends are open. The block runs can take the detector from the free-output deck at both ends of the range, for the model's lock and loop gain alike, at about 120 CPU-s more a corner than the held bench, which the R1 fault doubles and which takes CI from its 131 to 152 CPU-minutes to about 150 to 170, at or past the 150 CPU-minute goal. The circuit can lose less of the detector's gain: the charge moves with X because the steering nodes wait at the dump level, which the main dump follower takes from VMID, while X swings by 0.14 V within each period; a follower driven from X would follow it only as far as its bandwidth allows within a period, and it has not been tried.

A capacitor from X to VSS, which lowers X's swing for the same lone charge, was tried on the free-output deck at FILT = 0.5 V (copies of 4e07419, outside the project's history). With 0.6 pF of MIM (17.3 um square) the main pump's zero moves from -54.3 to -30.2 ps and its slope from 0.36 to 0.55 fC/ps at tt_1v80_27, and from -90.8 to -41.3 ps and 0.30 to 0.43 fC/ps at ff_1v98_85; with 1.8 pF (30 um square) to -21.4 ps and 0.59 fC/ps, and -22.1 ps and 0.53 fC/ps. On the gain bench with that slope and the added capacitance, the 450 MHz end would have 14.64 MHz and 58.4 deg (0.6 pF) and 16.03 MHz and 58.8 deg (1.8 pF) at tt_1v80_27, and 11.39 MHz and 49.3 deg and 13.82 MHz and 52.1 deg at ff_1v98_85. The capacitance slows the OTA's hold on X, and with the pfd bench's gain, as the model bench takes it, the margin at ss_1v62_85 falls from 51.90 to 50.23 deg (0.6 pF), 48.89 deg (1.0 pF) and 45.55 deg (1.8 pF), while the free-output deck puts the slow corners' slope between 16 % below and 2 % above the pfd bench's. A capacitor at X therefore helps only together with the free-output detector in the block runs, so that the model judges every corner by the gain that the loop has; it was not kept then. A smaller one, with a larger C2 for the OTA's own margin and a lower R1 for the margin at ss_1v62_85, was later kept (see "Late lock at fast transistors and -40 C").

Late lock at fast transistors and -40 C
---------------------------------------

The four corners take fast transistors only at 85 C. At fast transistors, 1.98 V and -40 C, with the kit's low resistors and capacitors as at ff_1v98_85, the wake bench on b22db62 with its record raised to 740 ns locked 611.9 ns after the release at +5 MHz and start phase 0.625 (`signoff sim ... wake --corner ff_1v98_85 --at temp=-40`, 528 CPU-s alone). Runs of the same deck at -5 MHz, made outside the project's history, locked between 535.0 and 581.6 ns at start phases 0.26 to 0.30. In every late run the per-period mean of VTUNE rang at about 4 MHz after the acquisition, and whether its second swing left the 2 mV band decided the lock to within about 100 ns. With the pump outputs free the loop keeps 0.29 to 0.32 fC/ps of detector gain at the fast corners against 0.68 fC/ps held (see "Detector charge in the loop"), so it crossed unity near its R1-C1 zero and was poorly damped.

The model, given a detector table with the free-output slope and balance in place of the pfd bench's, ranks networks for this case in seconds (copies of the parameter files, outside the project's history). With the parameters of ff_1v98_85 on b22db62 it put the slowest of 16 start phases at 695 ns (-5 MHz) and 647 ns (+5 MHz). For the network below it gives 528 ns at worst over 16 phases at -5 MHz and 462 ns at +5 MHz and phase 0.625, where the transistors at -40 C lock in 466.6 ns. C1 alone at 10.5 pF gave 575 ns at worst over eight phases. A capacitor from X to VSS lowers X's swing for the same lone charge, so the steering nodes take back less of it, and the earlier free-output deck put the gain at ff_1v98_85 at 0.43 fC/ps with 0.6 pF against 0.30 without.

The first network built with a capacitor at X (1.05 pF, one C1 unit, with C1 at 9.5 pF and R1 5 % lower) lost the OTA's own margin: 38.6 deg at ff_1v98_85 and 41.9 deg at tt_1v80_27 on the stability bench, against the 45 deg row. In the OTA's loop the capacitor and R1 put a pole at 1 / (2 pi R1 (Cx + C2)), near 16 MHz, ahead of the zero at 1 / (2 pi R1 C2), near 140 MHz, whose lag reaches about 53 deg between them. Raising C2 with the capacitor narrows the pair. The stability bench on copies with C1 at eight units and R1 at 12.25 um gave, at ff_1v98_85 and tt_1v80_27 (signoff sim outside the project's history):

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Capacitor at X
     - C2 = 0.20 pF
     - C2 = 0.23 pF
     - C2 = 0.26 pF
   * - none (C2 = 0.175 pF, R1 at 12.9 um, C1 at ten units)
     - 51.0 and 55.1 deg
     -
     -
   * - 0.30 pF
     - 49.6 and 53.9 deg
     - 52.6 and 57.1 deg
     - 55.4 and 59.7 deg
   * - 0.49 pF
     - 46.7 and 50.3 deg
     - 49.8 and 53.9 deg
     - 52.8 and 57.1 deg
   * - 0.70 pF
     - 44.1 and 47.6 deg
     - 47.2 and 51.1 deg
     - 50.2 and 54.3 deg

A larger C2 lowers the loop's own margin at ss_1v62_85, where the held gain of 1.42 fC/ps puts the crossover highest, and a lower R1 restores it at the cost of bandwidth. The network built is R1 = 6.3 kOhm (12.25 um), C1 = 10.5 pF in ten units (zero at 2.4 MHz), C2 = 0.23 pF, CF = 0.3 pF and 0.49 pF from X to VSS. The stability bench gives the OTA 49.7 deg at ff_1v98_85 and the model bench 51.15 deg at ss_1v62_85. The free-output deck, rebuilt on a copy of 1db2988 outside the project's history from the pfd deck with the OTA, the network, the buffer and its load in place of the held sources, reproduced the earlier deck's figure on the previous network (0.286 fC/ps and -92.7 ps at ff_1v98_85, FILT = 0.5 V, against 0.30 fC/ps and -90.8 ps) and gives 0.476 and 0.621 fC/ps at tt_1v80_27 and 0.428 and 0.572 fC/ps at ff_1v98_85 with FILT at 0.5 and 1.3 V. With those slopes the gain bench gives 11.15 MHz and 64.0 deg at tt_1v80_27 and 9.63 MHz and 57.9 deg at ff_1v98_85, both at the 450 MHz end.

At fast transistors, 1.98 V and -40 C the wake bench on 1db2988 locks in 466.6 ns at +5 MHz and phase 0.625, and `make phase-sweep-cold` (17 start phases at both offsets, runs/phase_sweep_ff_1v98_85_m40.csv, 220 CPU-minutes for 34 runs with eight at once and other runs sharing the machine) puts every lock between 404.3 and 528.4 ns at -5 MHz and between 390.8 and 488.3 ns at +5 MHz, the slowest at -5 MHz and phase 0.275. At reltol 5e-5 the +5 MHz, phase 0.625 case locks at the same 466.64 ns, but the -5 MHz, phase 0.275 case locks at 495.13 ns, 33.2 ns earlier than at the CI setting, because its tail meets the 2 mV band at a shallow angle (signoff sim on a copy of 1db2988). At the four corners and phase 0.375 the locks are 323.6 to 455.2 ns, and at phase 0.625 342.2 to 424.2 ns.

The larger C1 has costs. Its slower tail lengthens the lock at start phase 0.375 at the slow corners from 306.2 to 326.7 ns to 362.6 to 391.0 ns and at tt_1v80_27, +5 MHz from 291.0 to 377.8 ns, the model's chirp deviation rises from 0.21 to 0.64 % at tt_1v80_27 (limit 1 %), the model's bandwidth falls from 17.6 to 15.6 MHz at ff_1v98_85 (limit 12 MHz), and the tuning-noise estimate rises from 0.036 to 0.059 nV/rtHz. The capacitor at X lowers the static offset that the loop needs (the free-output deck's balance moves from -92.7 to -48.2 ps at ff_1v98_85, FILT = 0.5 V), so the locked ripple at the four corners falls from 87.1 to 54.9 mV at its worst (90.7 mV at -40 C, -5 MHz), and the model's lock moves to within 0.6 % of the transistors' at tt_1v80_27 and 25.8 % at ff_1v98_85 (14.2 and 28.1 % before).

Loop margin of the circuit at ss_1v62_85
----------------------------------------

The model bench judges loop_phase_margin with the detector gain of the pfd bench, which holds X and FILT, and gave 51.15 deg at ss_1v62_85 on d2feddd. The step bench measures the loop itself: the whole loop on transistors with the extracted pump core is locked at 462.1 or 450.4 MHz, REF steps by 0.4 MHz to the end of the tuning range, and the per-period means of VTUNE over the next 260 ns give the closed loop H and the loop gain H / (1 - H). On 11b2faa it read 45.56 deg at the 1.3 V end and 47.92 deg at the 0.5 V end at ss_1v62_85, crossing over at 23.5 and 24.0 MHz (signoff sim of the step bench; 45.40 deg at reltol 5e-5). At ss_1v62_m40 it read 52.67 and 55.91 deg (signoff sim on a copy with the same circuit).

The cause is the detector. At ss_1v62_85 the pfd bench gave 1.42 fC/ps of charge per picosecond of phase error against 0.69 fC/ps at tt_1v80_27. Its reset lasted 202 ps there, so each line pulse was little wider than its own edges. The difference of the UP and DN high times then moved by 1.73 ps for each picosecond of phase error, and the pump core gave 1.55 times its current per picosecond of pulse difference. The crossover sat near 24 MHz, where the detector and the pumps lag by more than the half period that the model allows for them.

The ramp capacitor of the PFD sets the reset width. The pfd bench at each size (signoff sim of the pfd bench at the four corners on 11b2faa with each ramp):

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Ramp capacitor
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_85
   * - 4 um square (built before)
     - 0.693 fC/ps, 222 ps
     - 1.135 fC/ps, 245 ps
     - 1.419 fC/ps, 202 ps
     - 0.681 fC/ps, 225 ps
   * - 4.8 um square
     - 0.649 fC/ps, 264 ps
     - 0.752 fC/ps, 300 ps
     - 0.894 fC/ps, 259 ps
     - 0.657 fC/ps, 261 ps
   * - 5 um square (built)
     - 0.641 fC/ps, 275 ps
     - 0.705 fC/ps, 314 ps
     - 0.818 fC/ps, 272 ps
     - 0.654 fC/ps, 270 ps
   * - 5.6 um square
     - 0.625 fC/ps, 308 ps
     - 0.623 fC/ps, 356 ps
     - 0.689 fC/ps, 310 ps
     - 0.647 fC/ps, 300 ps

The wider ramp also lowers the gain at tt_1v80_27 and ff_1v98_85 by 7.5 and 4 %. The loop's speed there sets its chirp deviation, so R1 went from 12.25 to 13.3 um (6.3 to 6.8 kOhm at tt_1v80_27) to restore it. With R1 at 12.8 um the step bench gave 53.26 deg at ss_1v62_85 and an in-situ bandwidth at the 1.3 V end of 14.13 MHz at tt_1v80_27 and 11.95 MHz at ff_1v98_85, against 16.08 and 13.03 MHz before the change. The larger R1 puts the zero further below the crossover, which also raises the margin at ss_1v62_85.

With the 5 um ramp and R1 at 13.3 um, `make step-sweep` at reltol 2e-4 on 102ac35 gives 54.90 to 63.34 deg at the four corners, the least at ss_1v62_85 and the 1.3 V end. The closed-loop bandwidth at the 0.5 V end, which loop_gain_in_situ in signoff/pending lists, reads 11.95 MHz at tt_1v80_27 and 9.51 MHz at ff_1v98_85, against 11.92 and 9.30 MHz before the change on the same bench. At the 1.3 V end it reads 14.89 and 12.36 MHz, against 16.08 and 13.03 MHz. The reset now lasts 270 to 314 ps on the pfd bench, against the 150 to 250 ps of the architecture (signoff/pending, pfd_reset_window). The OTA keeps 50.1 deg in its network at ff_1v98_85 (stability bench).

Before the change the margin at ss_1v62_85 and the 1.3 V end read 45.56 deg at reltol 2e-4 and 45.40 deg at 5e-5. After it, the same case reads 54.90, 53.35, 53.05 and 52.94 deg at reltol 2e-4, 1e-4, 5e-5 and 2.5e-5 (signoff sim of the step bench on 102ac35), so the bench now runs at 1e-4, within 0.41 deg of the finest setting. At that setting `make step-sweep` on c54a479 gives 53.35 to 63.22 deg, and a closed-loop bandwidth at the 0.5 V end of 11.87 MHz at tt_1v80_27 and 9.53 MHz at ff_1v98_85. The first runs of the bench took ngspice's truncation factor of 7, which it keeps without XSPICE devices, and their per-period means wandered by 3 to 5 mV in lock, which read as 27.4 to 50.1 deg on the circuit before the change; the bench sets the factor to 1, as the wake runs have it.

At fast transistors, 1.98 V and -40 C every start phase still locks: `make phase-sweep-cold` on 102ac35 gives 390.76 to 523.94 ns over the 34 runs, the slowest at -5 MHz and phase 0.275 (runs/phase_sweep_ff_1v98_85_m40.csv; 528.37 ns before). The model's chirp deviation at ff_1v98_85 fell from 0.56 to 0.51 %, but on transistors the chirp of this circuit missed 1 % there, on the ramp from 0.5 V: 1.166 % (see "Chirp of the circuit at ff_1v98_85", where C1 was made smaller for it).

In CI on c54a479 the wake bench locks at phase 0.375 in 345.2 to 453.0 ns (323.6 to 455.2 ns on 1db2988), and the model bench's lock at -5 MHz is within 0.5 to 2.5 % of the transistors' at three corners and 19.7 % short at ff_1v98_85 (25.8 % on 1db2988). The wider reset costs locked ripple: both pumps conduct for longer in each period, and the worst of the four corners rose from 54.9 mV (tt_1v80_27, -5 MHz) to 61.6 mV (ss_1v62_m40, -5 MHz, where the reset is longest), against the 20 mV aim; the +5 MHz cases read 8.2 to 13.8 mV. The line skew in lock is -12.4 to -41.3 ps (signoff/pending, vtune_ripple and pfd_line_skew).

Datasheet and the configuration's own rows
------------------------------------------

`make datasheet` on the CI run of c54a479 stopped with "the table's row 'Lock after power-down release at fast transistors, 1.98 V and -40 C, ...' is in no limits file". The generator took its rows from the limits file alone, and lock_fast_cold and loop_margin_in_situ are rows of the configuration, which signoff's table holds with the others. It now reads the configuration's rows after those of the limits file.

Chirp of the circuit at ff_1v98_85
----------------------------------

chirp_linearity is judged on the model, whose detector gain is the pfd bench's with X and FILT held. The chirp bench runs the locked loop on transistors under the same 500 kHz triangle: the analog loop with the sequencer's locked outputs, started in lock at 456.25 MHz, REF from a copy of the array model whose input follows the triangle. On 1fc919f, with C1 at 10.5 pF, `make chirp-sweep` gave 1.166 % on the ramp rising from 0.5 V and 1.027 % on the falling ramp at ff_1v98_85 against 1 %, 0.975 and 0.838 % at tt_1v80_27, and 0.496 and 0.482 % at ss_1v62_85 and ss_1v62_m40 (runs/chirp_circuit.csv of that commit), while the model bench read 0.51 % at ff_1v98_85. At ff_1v98_85 reltol 1e-4 gave 1.157 and 1.039 %, and reltol 1e-4 with a 25 ps step cap 1.156 and 1.036 %, against 1.166 and 1.027 % at the bench's 2e-4 and 50 ps.

The largest residual is the first mean of the window, 100 ns after the apex at 0.5 V: -1.166 % there, -0.37 % 22 ns later and within 0.17 % from 40 ns on. It is the tail of the loop's settling after the slope reverses. Where the loop crosses over well above its R1-C1 zero, that tail decays with a time constant near R1 C1, 71 ns with C1 at 10.5 pF, and its size falls as the crossover rises. The fast corners have the least loop gain of the four (the step bench's crossover at 450.4 MHz was 6.32 MHz at ff_1v98_85 against 13.14 MHz at ss_1v62_85), and the wider PFD reset had lowered it further (see "Loop margin of the circuit at ss_1v62_85"). The first mean falls about 0.09 % closer to the line for each reference period that the window starts later, so a figure within about 0.1 % of the limit rests on where the period ends fall.

Smaller C1 shortens the tail without moving the crossover, and costs margin where the crossover is highest. Copies of 1fc919f were run at ff_1v98_85 (chirp bench), at ss_1v62_85 and 462.1 MHz (step bench, reltol 1e-4) and at fast transistors, 1.98 V, -40 C, -5 MHz and start phase 0.275, the slowest case of the cold sweep (wake bench, signoff sim outside the project's history):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - C1
     - Chirp at ff_1v98_85, rising and falling
     - Margin at ss_1v62_85, 462.1 MHz
     - Lock at -40 C, phase 0.275
   * - ten units, 10.5 pF (before)
     - 1.166 and 1.027 %
     - 53.35 deg
     - 523.94 ns
   * - nine units, 9.45 pF
     - 0.953 and 0.879 %
     - 51.92 deg
     - 515.07 ns
   * - nine units with R1 at 14.3 um
     - not finished
     - 50.23 deg
     - not run
   * - eight units, 8.4 pF (built)
     - 0.711 and 0.695 %
     - 51.96 deg
     - 497.34 ns

Nine units left 0.05 % to the limit, less than one period's step of the first mean. A longer R1 raised the crossover at ss_1v62_85 and cost margin there. C1 is now eight units, the zero at 2.8 MHz. On bdfe883 `make chirp-sweep` gives 0.711 % at ff_1v98_85, 0.680 % at tt_1v80_27, 0.398 % at ss_1v62_85 and 0.387 % at ss_1v62_m40, the ramp rising from 0.5 V the worst at each, and 0.698 and 0.697 % at ff_1v98_85 at reltol 1e-4. `make step-sweep` gives a margin of 51.96 to 60.74 deg, least at ss_1v62_85 and 462.1 MHz, and a closed-loop bandwidth at 450.4 MHz of 12.27 MHz at tt_1v80_27 and 10.05 MHz at ff_1v98_85 (11.87 and 9.53 MHz before). `make phase-sweep-cold` locks all 34 runs at fast transistors, 1.98 V and -40 C between 373.41 and 497.34 ns (390.76 to 523.94 ns before), the slowest still at -5 MHz and phase 0.275. With the parameter files of bdfe883 the model gives 59.95 to 63.69 deg and a chirp of 0.30 to 0.51 %. In CI on c4ace31 the wake bench locks at phase 0.375 in 347.4 to 433.1 ns (345.2 to 453.0 ns on c54a479), the worst locked ripple stays at 61.6 mV (ss_1v62_m40, -5 MHz), the OTA keeps 50.26 deg in its network at ff_1v98_85, and the model bench's lock at -5 MHz lies within 0.0 to 12.3 % of the transistors' (19.7 % at ff_1v98_85 on c54a479).
