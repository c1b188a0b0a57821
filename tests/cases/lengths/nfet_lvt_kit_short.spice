* nfet_01v8_lvt 5 nm under the kit minimum L
.subckt nfet_lvt_kit_short a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.145
.ends nfet_lvt_kit_short
