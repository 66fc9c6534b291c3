{#- =============================================================================
    keeper_level.sp.j2  RBL level of a read against the keeper
    ============================================================================= -#}
{% extends "bench/base.sp.j2" %}
{% import "bench/parts.j2" as parts with context %}

{%- block circuit %}
{%- for copy in copies %}
{{ "" if loop.first else "\n" }}* far column copy {{ copy.index }}, word 0 of the top pair selected
{%- for row in rows %}
{{ parts.tile("k" ~ copy.index ~ "r" ~ row, "vpwr", "vpwr", "rbl" ~ copy.index, "0", "0", "vpwr" if row == top else "0", "0") }}
{%- endfor %}
{{ parts.keeper(copy.index, "rbl" ~ copy.index, "rblb" ~ copy.index, "rblb" ~ copy.index, "any", "anyb") }}
Vrblb{{ copy.index }} rblb{{ copy.index }} 0 {{ copy.forced }}
{%- endfor %}
{%- if keeper_data.kind == "gated" %}

* keeper enabled
Vany any 0 0
Vanyb anyb 0 {vdd}
{%- endif %}

* stored data, copy 1 reading 1 and copy 2 reading 0
{{- parts.initial(nodeset, ".nodeset") }}
{%- endblock %}

{%- block control %}
op
let level1_v = v(rbl1)
let level0_v = v(rbl2)
let stored1_v = v(xk1r{{ top }}.q0)
let stored0_v = v(xk2r{{ top }}.q0)
print level1_v
print level0_v
print stored1_v
print stored0_v
{%- endblock %}
