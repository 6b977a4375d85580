# corners and rows of the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "lock"
figure = "wake.lock_ns"
max = 600
unit = "ns"
about = "Lock after power-down release, 5 MHz reference offset either way"
at = {ref_offset = [-5e6, 5e6]}

[[spec]]
name = "bias_startup_margin"
figure = "wake.bias_margin_ns"
min = 0
unit = "ns"
about = "Bias settled before the pumps are enabled"
at = {ref_offset = [-5e6, 5e6]}

[[spec]]
name = "pump_net_current"
figure = "pump.net_ua"
max = 75
unit = "uA"
about = "Net pump current, mean + 3 sigma"
samples = 30
statistic = "3sigma"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 12
unit = "MHz"
about = "Closed-loop bandwidth (model)"

[[spec]]
name = "input_noise"
figure = "noise.input_nv"
max = 40
unit = "nV/rtHz"
about = "OTA plus buffer input noise at 100 kHz"

[[spec]]
name = "tune_noise_estimate"
figure = "model.tune_noise_nv"
unit = "nV/rtHz"
about = "Tuning-node noise, an estimate | from .noise"
stretch = true
