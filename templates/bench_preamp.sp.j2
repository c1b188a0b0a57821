{#- Pieces shared by the benches of the whole preamplifier -#}

{% macro bias(vref, iref) -%}
vss vss 0 0
vref vref 0 {{ vref }}
iref vdd ibias {{ iref }}
vrst rst 0 0
{%- endmacro %}

{% macro dut(cload, wells) -%}
* amplifier and load
xdut vdd vss vin vinref vref ibias rst out preamp
cload out 0 {{ cload }}

* n-wells of the pseudoresistors. The kit's model scales its junction
* parameters by 1e-12 and 1e-6, so area and pj are in um2 and um.
{%- for well in wells %}
dwell{{ loop.index }}_{{ well.node }} vss {{ well.node }} sky130_fd_pr__model__parasitic__diode_ps2nw area={{ '%.6g' % well.area_um2 }} pj={{ '%.6g' % well.perimeter_um }}
{%- endfor %}
{%- endmacro %}

{% macro quit_if_missing(figures, what, explain=true) -%}
{%- if explain -%}
* A missed measure leaves its vector undefined, so the let below fails and
* missing stays 1. We quit with an error then, to void the run.
{% endif -%}
let missing = 1
let missing = 0*({{ figures | join(' + ') }})
if missing
  echo error: {{ what }}
  quit 1
end
{%- endmacro %}
