* nfet_03v3_nvt 5 nm over the longest L
.subckt native_long a b
X1 a b a b sky130_fd_pr__nfet_03v3_nvt W=1 L=0.905
.ends native_long
