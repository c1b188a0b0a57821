* stand-in C2 for the feedback network run: an ideal 0.2 pF capacitor
.subckt preamp_c2 top bot vss
c2 top bot 0.2p
.ends preamp_c2
