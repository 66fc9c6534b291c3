{#- =============================================================================
    tran.run.j2  control script of the cell and capacitance transients
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
*ng_script
{{ parts.script_setup(circuit) }}
{% for point in points %}
* point {{ loop.index0 }}: {{ point.temp }} C, {{ point.vdd }} V
{{ parts.point_setup(point) }}
tran {{ step }}n {{ stop }}n
wrdata {{ point.output }} {{ vectors }}
{% endfor %}
quit
