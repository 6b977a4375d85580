* The cells of bench wake
* pump_pair, extracted by the project
