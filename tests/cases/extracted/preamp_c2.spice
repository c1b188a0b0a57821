* preamp_c2 as cells/preamp_c2.spice holds it, for the lone C2 of the Cpar measure
.subckt preamp_c2 top bot vss
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
.ends preamp_c2
