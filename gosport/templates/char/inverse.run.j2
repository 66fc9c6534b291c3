{#- =============================================================================
    inverse.run.j2  control script of the inverses' edges and drive
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
*ng_script
{{ parts.script_setup(circuit) }}
{% for point in points %}
* point {{ loop.index0 }}: {{ point.temp }} C, {{ point.vdd }} V
{{ parts.point_setup(point) }}
tran {{ step }}n {{ stop }}n
wrdata {{ point.inverse_output }} {{ vectors }}
dc temp {{ point.temp }} {{ point.temp }} 1
wrdata {{ point.inverse_drive }} {{ drive_vectors }}
{% endfor %}
quit
