* preamp_flat.spice with 5 fF of wiring from inn to out (Cw3)
.subckt preamp vdd vss vin vinref vref ibias rst out
X0 inn vin sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 inn out sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 inn out sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 n1 vdd inn out sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42
+ w=0.42 l=20
X4 out vdd n1 out sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X5 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
Cw0 inn untied_substrate 5.6e-17
Cw1 out untied_substrate 8.6e-15
Cw2 inn vss 3.3e-15
Cw3 inn out 5e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends preamp
