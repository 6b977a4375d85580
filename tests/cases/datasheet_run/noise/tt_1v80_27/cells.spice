* The cells of bench noise
* bias
.subckt bias VDD VSS
.ends
* ota
