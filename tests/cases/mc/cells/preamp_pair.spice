* A small input pair for the mismatch study's tests: two fingers a side and a dummy at each end
.subckt preamp_pair inp inn dp dn tail vdd vss
Xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=50.0 L=2.0 nf=1
Xma1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=50.0 L=2.0 nf=1
Xmb1 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=50.0 L=2.0 nf=1
Xmb2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=50.0 L=2.0 nf=1
Xma2 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=50.0 L=2.0 nf=1
Xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=50.0 L=2.0 nf=1
.ends preamp_pair
