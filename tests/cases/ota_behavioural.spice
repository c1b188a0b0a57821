* preamp_ota behavioural stand-in for the loop-gain bench tests
.subckt preamp_ota inp inn out ibias vdd vss
.param gm1=60e-6 r1=3.3e6 cn1=0.3e-12 rz=80e3 cc=5e-12 gm2=50e-6 r2=560e3 cin=1.5e-12

* level of inp, without loading it
eref ref vss inp vss 1

* first stage
g1 n1 ref inp inn {gm1}
r1 n1 ref {r1}
cn1 n1 vss {cn1}

* Miller capacitor with nulling resistor
rz n1 zero {rz}
cc zero out {cc}

* second stage
g2 out ref n1 ref {gm2}
r2 out ref {r2}

* input capacitance, and the bias diode of the OTA, which the reset cell's sink mirrors
cinn inn vss {cin}
cinp inp vss {cin}
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=12 nf=1
.ends preamp_ota
