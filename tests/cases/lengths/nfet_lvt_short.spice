* nfet_01v8_lvt 5 nm under the project minimum L
.subckt nfet_lvt_short a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.345
.ends nfet_lvt_short
