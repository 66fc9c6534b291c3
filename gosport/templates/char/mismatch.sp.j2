{#- =============================================================================
    mismatch.sp.j2  mismatch samples and cell drive of one corner
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
{{ parts.header(title, library, process) }}
.include {{ cell_library }}

* cells with the output held near a rail
{%- for drive in drives %}{{ parts.held_output(drive) }}{% endfor %}

* mismatch samples, each instance draws its own offsets
{%- for device in samples %}{{ parts.fet(device) }}{% endfor %}

.end
