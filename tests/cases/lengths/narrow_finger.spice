* two fingers of 0.415 um, 5 nm under the narrowest finger
.subckt narrow_finger a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt W=0.83 L=1 nf=2
.ends narrow_finger
