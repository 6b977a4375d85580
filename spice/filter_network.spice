.subckt filter_network X FILT VSS

* r1: 6.6 kohm at tt, 19 squares; the detector gives 1.4 to 2.8 times the charge of a 500 ua pump per ps
XR1 X NZ VSS sky130_fd_pr__res_high_po w=0.69 l=12.9

* c1: 6.3 pF in six units, zero at 3.8 MHz, bottom plates on FILT
XC1A NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1B NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1C NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1D NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1E NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1F NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75

* c2: 0.175 pF, pole near 140 MHz; the larger c2 and cf keep the ota's own margin with the smaller r1
XC2 X FILT sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15

* cf: 0.3 pF at the ota output
XCF FILT VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* estimated wire loads
* x and filt run across the capacitor array to the ota and the pumps
CWX X VSS 22f
CWF FILT VSS 48f
CWZ NZ VSS 12f
.ends
