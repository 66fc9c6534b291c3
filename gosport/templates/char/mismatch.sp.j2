{#- =============================================================================
    mismatch.sp.j2  mismatch samples and cell drive of one corner
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
{{ parts.header(title, library, process) }}
.include {{ cell_library }}

* cells with the output held near a rail
{%- for drive in drives %}
{{ drive.name }} {{ drive.input }}{% for pin in drive.others %} 0{% endfor %} 0 0 vdd vdd {{ drive.output }} {{ drive.cell }}
{{ drive.force }} {{ drive.output }} {{ drive.held }} 0
{{ drive.level }} {{ drive.held }} 0 vdd 0 {{ drive.fraction }}
{%- endfor %}

* mismatch samples, each instance draws its own offsets
{%- for device in samples %}{{ parts.fet(device) }}{% endfor %}

.end
