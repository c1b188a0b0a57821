* preamp behavioural stand-in for the bench tests
.subckt preamp vdd vss vin vinref vref ibias rst out
.param a0=1e5 pole=8 c1=20e-12 c1ref=20.2e-12 c2=0.2e-12 rpseudo=1e14 vos=2e-3 supply=1e-3
+ rnoise=100e3 idd=5e-6 rbias=100e3 rvref=200e6 kick=0.05 rkick=200e3 ckick=1e-9 ring=1.5e-3 fring=10e3 fade=10e-3

* electrode side, reset switch and feedback
c1 vin inn {c1}
c2 fb inn {c2}
rpseudo fb inn {rpseudo} noisy=0
sreset fb inn rst vss reset_switch

* reference side
c1ref vinref inp {c1ref}
c2ref vref inp {c2}
rpseudoref vref inp {rpseudo} noisy=0
sresetref vref inp rst vss reset_switch

* rnoise carries no current, so it adds exactly 4kT*rnoise at the amplifier
* input. The offset and the supply coupling sit in series with it.
rnoise inp inp_noisy {rnoise}
vos inp_offset inp_noisy {vos}
esupply inp_amp inp_offset vdd vss {supply}

* single-pole amplifier, gain a0 and pole in Hz
gamp vss amp inp_amp inn {a0*1e-6}
ramp amp vss 1e6 noisy=0
camp amp vss {1/(6.283185307179586*pole*1e6)}
eamp fb vref amp vss 1

* Outside the loop, out carries a kick after release that decays with
* rkick*ckick, and a ripple while rst is high. kick and ring are in volts for
* rst at 1.2 V. Both fade with time, so that the fast and slow ramps differ.
rkick rst kick {rkick} noisy=0
ckick kick vss {ckick}
bout out fb v = exp(-time/{fade})*({kick}/1.2*v(kick, rst) + {ring}/1.2*v(rst, vss)*sin(2*pi*{fring}*time))

* supply current, bias sink and a load on vref
iload vdd vss {idd}
rbias ibias vss {rbias} noisy=0
rvref vref vss {rvref} noisy=0
.model reset_switch sw vt=0.6 vh=0.1 ron=1e3 roff=1e20
.ends preamp
