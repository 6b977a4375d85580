.subckt filter_network X FILT VSS

* r1: 12.0 kohm at tt, 37 squares
XR1 X NZ VSS sky130_fd_pr__res_high_po w=0.69 l=24.4

* c1: 4.2 pF in four units, bottom plates on FILT
XC1A NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1B NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1C NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75
XC1D NZ FILT sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75

* c2: 0.135 pF
XC2 X FILT sky130_fd_pr__cap_mim_m3_1 w=8.05 l=8.05

* estimated wire loads
* x and filt run across the capacitor array to the ota and the pumps
CWX X VSS 20f
CWF FILT VSS 40f
CWZ NZ VSS 10f
.ends
