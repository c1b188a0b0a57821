* run at tt, 1.2 V, 27 C
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include ../../../../kit/models_global.spice
.include ../../../../kit/models_fet.spice
.option seed=1 gmin=1e-15
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.end
