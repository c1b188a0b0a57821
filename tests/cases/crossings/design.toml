# a design configuration in the form of the preamplifier's, cut to two cells and two benches
include = "signoff/preamp.limits.toml"

[library]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "preamp_c2"
ports = "top bot vss"

[[cell]]
name = "preamp"
ports = "vdd vss vin vinref vref ibias rst out"

[spice]
options = "gmin=1e-15"
include = ["benches/preamp/well_diode.spice"]

[[bench]]
name = "ac"
deck = "benches/preamp/ac.sp"

[[bench]]
name = "noise"
deck = "benches/preamp/noise.sp"
