* stand-in pseudoresistor: 1e11 ohm with 3 fF across it, so f_L = 1/(2 pi R (C2 + 3 fF)) and Cpar = 3 fF
.subckt preamp_pseudo input driven vpr
r1 input driven 1e11
c1 input driven 3f
.ends preamp_pseudo
