* every device at exactly each limit of L and width per finger
.subckt limits_pass a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
X2 a b a b sky130_fd_pr__nfet_01v8_lvt W=100 L=20 nf=1
X3 a b a b sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
X4 a b a b sky130_fd_pr__pfet_01v8_lvt
+ W=200 L=20 nf=2
X5 a b a b sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1
X6 a b a b sky130_fd_pr__nfet_03v3_nvt W=100 L=0.9 nf=1
X7 a b sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
X8 a b limits_inner
.ends limits_pass
