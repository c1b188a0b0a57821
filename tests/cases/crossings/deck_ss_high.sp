* run at ss, 1.08 V, -20 C, res high, cap high
.param corner_factor=1
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -20.0
.param vdd=1.08
.param ps2nw_area_mult=1.2
.param ps2nw_perim_mult=1.05
.include "benches/preamp/well_diode.spice"
.include cells.spice
vdd vdd 0 {vdd}
.param vdd=1.08
.end
