* drain-noise sense of the device tables, on a 1 Mohm resistor at 27 C
vg g 0 dc 0 ac 1
vd d 0 dc 0.6
r1 d 0 1meg
hsense out 0 vd 1
.control
set num_threads=1
set sqrnoise
noise v(out) vg lin 2 10 1000
setplot previous
print onoise_spectrum
.endc
.end
