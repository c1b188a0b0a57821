# corners that the f_L run must refuse

[[corner]]
name = "bare"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "garbled"
process = "tt"
vdd = 1.2
temp = 27
params = {ps2nw_area_mult = "0.98", ps2nw_perim_mult = 0.98954}

[[corner]]
name = "passive"
process = "tt"
vdd = 1.2
temp = 27
res = "high"
cap = "high"
params = {ps2nw_area_mult = 0.98286, ps2nw_perim_mult = 0.98954}

[[corner]]
name = "twice"
process = "tt"
vdd = 1.2
temp = 27
params = {ps2nw_area_mult = 0.98286, ps2nw_perim_mult = 0.98954}

[[corner]]
name = "twice"
process = "ss"
vdd = 1.2
temp = 27
params = {ps2nw_area_mult = 1.1178, ps2nw_perim_mult = 1.0401}
