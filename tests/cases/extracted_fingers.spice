* pump_pair, extracted by Magic
.subckt cell VDD VSS A B OUT
X0 OUT A mid VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.5 as=1.8 ps=13 w=6 l=0.3
X1 mid A OUT VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.5 as=0.9 ps=6.5 w=6 l=0.3
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.86 pd=12.6 as=105.65 ps=1.48248k w=6 l=0.3
X3 mid B VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=13 as=1.8 ps=13 w=6 l=0.6
X4 mid B VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=13 as=1.8 ps=13 w=6 l=1.2
X5 OUT VDD OUT VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
Cw0 OUT VSS 2.5e-15
Cw1 A mid 1e-16
.ends cell
