* pfet_01v8_lvt 5 nm under the minimum L
.subckt pfet_lvt_short a b
X1 a b a b sky130_fd_pr__pfet_01v8_lvt W=1 L=0.345
.ends pfet_lvt_short
