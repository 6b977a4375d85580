.subckt filter_network X FILT VSS

* r1: 6.0 kohm at tt, 17 squares; the detector gives 1.4 to 2.8 times the charge of a 500 ua pump per ps
XR1 X NZ VSS sky130_fd_pr__res_high_po w=0.69 l=11.62

* c1: 8.4 pF in eight units, zero at 3.2 MHz, bottom plates on FILT
XC1A NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1B NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1C NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1D NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1E NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1F NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1G NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1H NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75

* c2: 0.17 pF, pole near 160 MHz
XC2 X FILT sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03

* estimated wire loads
* x and filt run across the capacitor array to the ota and the pumps
CWX X VSS 25f
CWF FILT VSS 55f
CWZ NZ VSS 15f
.ends
