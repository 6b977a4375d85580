Design notes
============

Each entry records a failure met during design, its cause and the fix.

Sequencer outputs unknown in power-down
---------------------------------------

A first wake-up run held PD high from time zero. PRESET stayed low and never fell, so the preset switches stayed open through power-down and the sequence never released the filter. The co-simulated flip-flops reset on the rising edge of PD, as the synthesised cells do, and a level that is already high when the simulation starts gives them no edge. The benches now raise PD 1 ns after time zero and release it later, which is also the sequence the chip sees when PD is asserted after power-up.
