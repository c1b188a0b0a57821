# A two-row specification for the mismatch study's tests: one row judged on every sample, one on its sigma.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39
max = 41
unit = "dB"

[[spec]]
name = "gain_mc"
figure = "ac.gain_db"
min = 39
max = 41
unit = "dB"
samples = 2

[[spec]]
name = "offset_sigma"
figure = "op.vout_offset_mv"
unit = "mV"
stretch = true
samples = 2
statistic = "sigma"
