{#- =============================================================================
    dc.run.j2  control script of the device sweeps
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
*ng_script
{{ parts.script_setup(circuit) }}
{% for point in points %}
* point {{ loop.index0 }}: {{ point.temp }} C, {{ point.vdd }} V
{{ parts.point_setup(point) }}
dc Vdrain 0 {{ point.vdd }} {{ point.step }} Vgate 0 {{ point.vdd }} {{ point.step }}
wrdata {{ point.sweep }} {{ sweep_vectors }}

* gm of the mismatch sizes, gate at vdd and one step below
alter Vdrain dc={{ point.vdd }}
alter Vgate dc={{ point.vdd }}
op
wrdata {{ point.gm_on }} {{ gm_vectors }}
alter Vgate dc={{ point.gm_gate }}
op
wrdata {{ point.gm_step }} {{ gm_vectors }}
{% endfor %}
quit
