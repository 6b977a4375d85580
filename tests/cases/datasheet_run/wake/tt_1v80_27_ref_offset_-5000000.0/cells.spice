* The cells of bench wake
* pump_pair, extracted by the project
* pump_pair
.subckt pump_pair VDD VSS
.ends
