{#- =============================================================================
    parts.j2  shared lines of the characterisation decks and scripts
    ============================================================================= -#}
{%- macro fet(device) -%}
{%- if device.meter %}
{{ device.meter.name }} {{ device.meter.plus }} {{ device.meter.minus }} 0
{%- endif %}
{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} sky130_fd_pr__{{ device.kind }}_01v8 w={{ device.w }} l={{ device.l }}{% for key, value in device.extra %} {{ key }}={{ value }}{% endfor %}
{%- endmacro -%}

{%- macro header(title, library, process) -%}
* {{ title }}
.lib {{ library }} {{ process }}
.param supply={{ points[0].vdd }}

* Newton iterations are bounded by count: operating point, DC step, time step
.option itl1=200 itl2=100 itl4=20

Vvdd vdd 0 {supply}
{%- endmacro -%}

{%- macro script_setup(circuit) -%}
source {{ circuit }}
set wr_singlescale
set wr_vecnames
{%- endmacro -%}

{%- macro point_setup(point) -%}
alterparam supply={{ point.vdd }}
option temp={{ point.temp }}
reset
{%- endmacro -%}

{%- macro input_edges() -%}
* ideal input edges of the bench buffers
Vin in 0 pulse(0 {supply} {{ edges[0] }}n {{ ramp }}n {{ ramp }}n {{ high }}n {{ period }}n)
{%- endmacro -%}

{%- macro cell_bench(bench) %}
{{ bench.buffer }} in 0 0 vdd vdd {{ bench.buffered }} {{ bench.buffer_cell }}
{{ bench.meter }} {{ bench.buffered }} {{ bench.input }} 0
{{ bench.name }} {{ bench.input }}{% for pin in bench.others %} 0{% endfor %} 0 0 vdd vdd {{ bench.output }} {{ bench.cell }}
{{ bench.load }} {{ bench.output }} 0 {{ bench.load_ff }}f
{%- endmacro -%}

{%- macro held_output(drive) %}
{{ drive.name }} {{ drive.input }}{% for pin in drive.others %} 0{% endfor %} 0 0 vdd vdd {{ drive.output }} {{ drive.cell }}
{{ drive.force }} {{ drive.output }} {{ drive.held }} 0
{{ drive.level }} {{ drive.held }} 0 vdd 0 {{ drive.fraction }}
{%- endmacro -%}
