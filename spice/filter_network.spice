.subckt filter_network X FILT VSS

* r1: 6.8 kohm at tt, 19.3 squares; the detector gives 1.3 times the charge of a 500 ua pump per ps at tt and ff,
* and this length keeps their closed-loop bandwidth at 462.1 MHz above 12 MHz on transistors
XR1 X NZ VSS sky130_fd_pr__res_high_po w=0.69 l=13.3

* c1: 8.4 pF in eight units, zero at 2.8 MHz, bottom plates on FILT. The detector's gain in the loop is lowest at
* the fast corners: the zero gives them their damping, and its time constant sets the tail of their settling after
* each reversal of the chirp's slope.
XC1A NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1B NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1C NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1D NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1E NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1F NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1G NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1H NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75

* c2: 0.23 pF, pole near 110 MHz; sized with cx for the ota's own margin
XC2 X FILT sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* cf: 0.3 pF at the ota output
XCF FILT VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* cx: 0.49 pF at X. A lone pump pulse then lifts X less, so the steering nodes, which wait at the dump level,
* take less of it back at the next turn-on.
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* estimated wire loads
* x and filt run across the capacitor array to the ota and the pumps
CWX X VSS 28f
CWF FILT VSS 62f
CWZ NZ VSS 16f
.ends
