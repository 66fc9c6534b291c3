{#- =============================================================================
    tran.sp.j2  standard-cell timing and capacitance ramps of one corner
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
{{ parts.header(title, library, process) }}
.include {{ cell_library }}

{{ parts.input_edges() }}

* Raised-cosine ramp for the capacitances, mirrored for the pfet. Its
* charging current starts and ends at zero instead of stepping, which kept
* the integrated charge within 0.5 % of a run with 5 ps steps.
Bramp rn 0 V = v(vdd) * 0.5 * (1 - cos(pi * min(max((time - {{ cap_start }}) / {{ cap_ramp }}, 0), 1)))
Eramp rp 0 vdd rn 1

* cells, each driven by its own bench buffer
{%- for bench in cells %}{{ parts.cell_bench(bench) }}{% endfor %}

* capacitance devices
{%- for device in caps %}{{ parts.fet(device) }}{% endfor %}

.end
