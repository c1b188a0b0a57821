* Matching constants for the mismatch study's tests, round numbers in place of the kit's
.param
+ sw_mm_tox_lv = 1e-3 ;  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.000e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.000e-02 ;  Pmos LowVt VT
