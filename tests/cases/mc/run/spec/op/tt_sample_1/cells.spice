* The cells of bench op, a flat stand-in for the extracted block with the test OTA's devices
.subckt preamp vdd vss vin vinref vref ibias rst out
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=2
X1 xota_first_out inp xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=2
X2 xota_first_in inn xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=2
X3 xota_first_in inn xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=2
X4 xota_first_out inp xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=2
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=50 l=2
X6 xota_first_in xota_first_in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=100 l=4
X7 xota_first_out xota_first_in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=100 l=4
X8 out xota_first_out vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=100 l=4
X9 xota_tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=25 l=1
X10 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=25 l=1
X11 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=25 l=1
.ends preamp
