* n-well to substrate diode of the pseudoresistor wells, at the corner's junction multipliers
* The combined library defines neither this model nor its two multipliers, so each corner of
* the lock carries them as ps2nw_area_mult and ps2nw_perim_mult. ngspice expands $PDK_ROOT in
* .include, though not ${PDK_ROOT}.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult={ps2nw_area_mult}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult={ps2nw_perim_mult}
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
