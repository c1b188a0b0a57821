* run at tt, 1.2 V, 27 C
.param MC_MM_SWITCH=1
.option seed=3 gmin=1e-15
.end
