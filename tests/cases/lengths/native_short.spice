* nfet_03v3_nvt 5 nm under the minimum L
.subckt native_short a b
X1 a b a b sky130_fd_pr__nfet_03v3_nvt W=1 L=0.495
.ends native_short
