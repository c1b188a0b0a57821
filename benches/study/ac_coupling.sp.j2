* AC-coupling high-pass with a 5 pF capacitor, I_M4 = {{ label }}, {{ corner }}, {{ temp }} C
{%- macro check(figures, what) %}
let missing = 1
let missing = 0*({{ figures | join(' + ') }})
if missing
  echo error: {{ what }}
  quit 1
end
{%- for figure in figures %}
echo figure {{ figure }} $&{{ figure }}
{%- endfor %}
{%- endmacro %}
* Rendered by rockbed.study.ac_coupling from benches/study/ac_coupling.sp.j2.
.lib {{ library }} {{ corner }}
* The drain currents go down to 1 pA, so gmin and abstol are set far below them; the
* defaults (1e-12 S and 1 pA) would swamp the pair's gm and its currents.
.option gmin=1e-15 abstol=1e-18 reltol=1e-6 vntol=1e-10
.temp {{ temp }}

* supplies and input
vdd vdd 0 {{ vdd }}
vss vss 0 0
vref vref 0 {{ vref }}
vin in 0 dc 0 ac 1
c1 in out {{ capacitance }}

* input pair on an ideal tail; m1 has no load, its drain goes to vdd
im4 tail vss {{ current }}
xm1 vdd vref tail vss {{ pair.subcircuit }} W={{ pair.width }} L={{ pair.length }} nf=1 {{ pair.junctions }}
xm2 out out tail vss {{ pair.subcircuit }} W={{ pair.width }} L={{ pair.length }} nf=1 {{ pair.junctions }}

* the one load, mirrored from a diode at half the tail current
ib pbias vss {{ half }}
xm5 pbias pbias vdd vdd {{ load.subcircuit }} W={{ load.width }} L={{ load.length }} nf=1 {{ load.junctions }}
xm3 out pbias vdd vdd {{ load.subcircuit }} W={{ load.width }} L={{ load.length }} nf=1 {{ load.junctions }}

.control
set num_threads=1
op

let gm_in = {{ pair.path('xm2') }}[gm]
let gm_ref = {{ pair.path('xm1') }}[gm]
let gmbs_in = {{ pair.path('xm2') }}[gmbs]
let gmbs_ref = {{ pair.path('xm1') }}[gmbs]
let gds_in = {{ pair.path('xm2') }}[gds]
let gds_ref = {{ pair.path('xm1') }}[gds]
let gds_load = {{ load.path('xm3') }}[gds]
let id_in = {{ pair.path('xm2') }}[id]
let id_ref = {{ pair.path('xm1') }}[id]
let vout = v(out)
let vtail = v(tail)

* A missed figure leaves its vector undefined, so the let below fails and
* missing stays 1. We quit with an error then, to void the run. The op
* figures are read here because the ac sweep opens a plot of its own.
{{- check(op_figures, "the operating point has no figures") }}

* f_L is 3.01 dB under the passband, which is the peak of the sweep
ac dec 100 1m 1meg
meas ac peak_db max vdb(out)
let target_db = peak_db - 3.0103
meas ac f_low when vdb(out)=$&target_db rise=1
{{- check(["f_low"], "the sweep has no f_L") }}
echo {{ mark }}
.endc
.end
