* pfet_01v8_lvt 5 nm over the longest L
.subckt lvt_long a b
X1 a b a b sky130_fd_pr__pfet_01v8_lvt W=1 L=20.005
.ends lvt_long
