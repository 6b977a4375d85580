* The cells of bench pump
* pump_pair, extracted by Magic
