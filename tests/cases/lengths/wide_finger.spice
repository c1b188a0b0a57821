* one finger 0.5 um over the widest that the project allows
.subckt wide_finger a b
X1 a b a b sky130_fd_pr__pfet_01v8_lvt W=100.5 L=1
.ends wide_finger
