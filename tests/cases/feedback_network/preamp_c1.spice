* stand-in C1 for the feedback network run: an ideal 20 pF capacitor
.subckt preamp_c1 top bot vss
c1 top bot 20p
.ends preamp_c1
