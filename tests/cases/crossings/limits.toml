# a lock in the form of the preamplifier's, cut to two fet corners and its two passive corners
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {ps2nw_area_mult = 0.9, ps2nw_perim_mult = 0.95}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
params = {ps2nw_area_mult = 1.2, ps2nw_perim_mult = 1.05}

[[corner]]
name = "ll"
process = "tt"
vdd = 1.2
temp = 27
res = "low"
cap = "low"
params = {ps2nw_area_mult = 0.9, ps2nw_perim_mult = 0.95}

[[corner]]
name = "hh"
process = "tt"
vdd = 1.2
temp = 27
res = "high"
cap = "high"
params = {ps2nw_area_mult = 0.9, ps2nw_perim_mult = 0.95}

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 39
max = 41
unit = "dB"
at = {temp = [-20, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "f_high"
figure = "ac.fh_hz"
min = 5000
max = 12000
unit = "Hz"
at = {temp = [-20, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "f_low"
figure = "ac.fl_hz"
max = 20
unit = "Hz"
at = {temp = [-20, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "noise"
figure = "noise.vin_rms_uv"
max = 6
unit = "uVrms"
at = {temp = [-20, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "gain_mc"
figure = "ac.gain_db"
min = 39
max = 41
unit = "dB"
samples = 40

[[spec]]
name = "f_low_125c"
figure = "ac.fl_hz"
max = 20
unit = "Hz"
stretch = true
at = {temp = 125, vdd = [1.08, 1.2, 1.32]}
