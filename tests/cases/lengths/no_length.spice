* an instance without L
.subckt no_length a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt W=1
.ends no_length
