{#- =============================================================================
    c_rbl.sp.j2  RBL capacitance from the charge of a ramp
    ============================================================================= -#}
{% extends "bench/base.sp.j2" %}
{% import "bench/parts.j2" as parts with context %}

{%- block circuit %}
* the far column with every word line low
{%- for row in rows %}
{{ parts.tile("r" ~ row ~ "c" ~ active, "vpwr", "vpwr", "rbl", "0", "0", "0", "0") }}
{%- endfor %}

* keeper gates at their off levels, first data-out inverter
{{ parts.keeper("", "rbl", "vpwr", "0", "vpwr", "0") }}
{{ parts.fet("inv1p", "rblb", "rbl", "vpwr", inv1.pfet) }}
{{ parts.fet("inv1n", "rblb", "rbl", "0", inv1.nfet) }}

Vrbl rbl 0 pwl(0 0 {{ ramp.start }}n 0 {{ ramp.end }}n {vdd})

* stored data
{{- parts.initial(initial) }}
{%- endblock %}

{%- block control %}
tran {{ step_ps }}p {{ ramp_stop }}n 0 {{ step_ps }}p
meas tran rbl_charge integ i(vrbl) from={{ ramp.start }}n to={{ ramp.end }}n

* Current into the source's positive node counts positive, so the charge it delivers is negative
let c_rbl_ff = -rbl_charge / {{ vdd }} * 1e15
print c_rbl_ff
{%- endblock %}
