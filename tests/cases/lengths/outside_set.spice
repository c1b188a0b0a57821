* a kit device outside the specification's set
.subckt outside_set a b
X1 a b a b sky130_fd_pr__pfet_01v8_hvt W=1 L=1
.ends outside_set
