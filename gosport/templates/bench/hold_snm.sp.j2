{#- =============================================================================
    hold_snm.sp.j2  storage inverter transfer curves, loop broken
    ============================================================================= -#}
{% extends "bench/base.sp.j2" %}
{% import "bench/parts.j2" as parts with context %}

{%- block options %}

* Tolerances far below the defaults, because solver noise near 1 uV
* would otherwise let a flat part of a transfer curve rise
.option reltol=1e-6 vntol=1e-9
{%- endblock %}

{%- block circuit %}
* both storage cells, every inverter input on the swept source, access devices off
{%- for device in devices %}
{{ parts.device_line(device) }}
{%- endfor %}
Vin vin 0 0
{%- endblock %}

{%- block control %}
dc vin 0 {{ vdd }} {{ sweep_step }}
set wr_singlescale
set wr_vecnames
wrdata {{ curves }} v(q0) v(qb0) v(q1) v(qb1)
let hold_points = length(v(q0))
print hold_points
{%- endblock %}
