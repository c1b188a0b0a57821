* an L that is not a number
.subckt garbled_size a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt W=1 L=one
.ends garbled_size
