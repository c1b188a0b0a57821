* A small two-stage OTA for the mismatch study's tests: one finger for each load side, the second stage,
* the sink, the tail and the bias diode
.subckt preamp_ota inp inn out ibias vdd vss
Xpair inp inn first_out first_in tail vdd vss preamp_pair
Xml1 first_in first_in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=100.0 L=4.0 nf=1
Xmlo1 first_out first_in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=100.0 L=4.0 nf=1
Xms1 out first_out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=100.0 L=4.0 nf=1
Xmt1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=25.0 L=1.0 nf=1
Xmk1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=25.0 L=1.0 nf=1
Xmb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=25.0 L=1.0 nf=1
.ends preamp_ota
