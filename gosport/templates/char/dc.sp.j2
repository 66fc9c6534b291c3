{#- =============================================================================
    dc.sp.j2  device, stack and inverter sweeps of one corner
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
{{ parts.header(title, library, process) }}
Vgate  g 0 0
Vdrain d 0 0
{%- for level in sources %}
{{ level.source }} {{ level.node }} 0 {{ level.value }}
{%- endfor %}

* pfet terminals, measured downward from the supply
Egate  gp 0 vdd g 1
Edrain dp 0 vdd d 1
{%- for level in sources %}
{{ level.follower }} {{ level.mirrored }} 0 vdd {{ level.node }} 1
{%- endfor %}

* single devices, one copy for each source level
{%- for device in fets %}{{ parts.fet(device) }}{% endfor %}

* two-device stacks, inner node free
{%- for device in stacks %}{{ parts.fet(device) }}{% endfor %}

* inverters for the transfer curves
{%- for device in inverters %}{{ parts.fet(device) }}{% endfor %}

.end
