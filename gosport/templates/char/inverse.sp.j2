{#- =============================================================================
    inverse.sp.j2  timing and drive of the write drivers' inverses
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
{{ parts.header(title, library, process) }}
.include {{ cell_library }}

{{ parts.input_edges() }}

* cells, each driven by the write driver of its own drive
{%- for bench in cells %}{{ parts.cell_bench(bench) }}{% endfor %}

* cells with the output held near a rail
{%- for drive in drives %}{{ parts.held_output(drive) }}{% endfor %}

.end
