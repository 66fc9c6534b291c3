{#- =============================================================================
    parts.j2  netlist pieces shared by the validation benches
    ============================================================================= -#}

{%- macro fet(name, d, g, s, device) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ "vpwr" if device.kind == "pfet" else "0" }} sky130_fd_pr__{{ device.kind }}_01v8 w={{ device.w }} l={{ device.l }} ad={{ device["ad"] }} as={{ device["as"] }} pd={{ device.pd }} ps={{ device.ps }}
{%- endmacro %}

{%- macro device_line(device) -%}
X{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} sky130_fd_pr__{{ device.kind }}_01v8 w={{ device.w }} l={{ device.l }} ad={{ device["ad"] }} as={{ device["as"] }} pd={{ device.pd }} ps={{ device.ps }}
{%- endmacro %}

{%- macro pair_subckt(pair) -%}
.subckt {{ pair.name }} {{ pair.ports | join(" ") }}

* devices with the tile's diffusion at the design's widths
{%- for device in pair.devices %}
{{ device_line(device) }}
{%- endfor %}

* extracted wiring, VGND taken as ground
{%- for capacitor in pair.capacitors %}
C{{ capacitor.name }} {{ capacitor.first }} {{ capacitor.second }} {{ capacitor.ff }}f
{%- endfor %}

.ends {{ pair.name }}
{%- endmacro %}

{%- macro tile(name, wbl, wblb, rbl, wwl0, wwl1, rwl0, rwl1) -%}
X{{ name }} {{ wbl }} {{ wblb }} {{ rbl }} {{ wwl0 }} {{ wwl1 }} {{ rwl0 }} {{ rwl1 }} vpwr 0 {{ pair.name }}
{%- endmacro %}

{%- macro wave(shape) -%}
{%- if shape == "rise" -%}
pwl(0 0 {{ edge.start }}n 0 {{ edge.end }}n {vdd})
{%- elif shape == "fall" -%}
pwl(0 {vdd} {{ edge.start }}n {vdd} {{ edge.end }}n 0)
{%- elif shape == "high" -%}
{vdd}
{%- else -%}
0
{%- endif -%}
{%- endmacro %}

{%- macro word_line(net) -%}
{%- for column in range(columns) %}
R{{ net }}c{{ column }} {{ net if loop.first else net ~ "_c" ~ (column - 1) }} {{ net }}_c{{ column }} {{ wire_ohm }}
{%- endfor %}
{%- endmacro %}

{%- macro select(prefix, word, shape, driver) -%}
V{{ prefix }}sel{{ word }} {{ prefix }}sel{{ word }}_in 0 {{ wave(shape) }}
X{{ prefix }}selbuf{{ word }} {{ prefix }}sel{{ word }}_in 0 0 vpwr vpwr {{ prefix }}sel{{ word }} {{ cells.bench_buffer }}
X{{ prefix }}wldrv{{ word }} {{ prefix }}sel{{ word }} 0 0 vpwr vpwr {{ prefix }}wl{{ word }} {{ driver }}
{{- word_line(prefix ~ "wl" ~ word) }}
{%- endmacro %}

{%- macro keeper(suffix, rbl, pdata, ndata, any, anyb) -%}
{%- if keeper_data.kind == "static" -%}
{{ fet("kp" ~ suffix, rbl, pdata, "vpwr", keeper_data.pfet) }}
{{ fet("kn" ~ suffix, rbl, ndata, "0", keeper_data.nfet) }}
{%- else -%}
{{ fet("kp" ~ suffix, "kpm" ~ suffix, pdata, "vpwr", keeper_data.pfet) }}
{{ fet("kpe" ~ suffix, rbl, any, "kpm" ~ suffix, keeper_data.pfet) }}
{{ fet("kne" ~ suffix, rbl, anyb, "knm" ~ suffix, keeper_data.nfet) }}
{{ fet("kn" ~ suffix, "knm" ~ suffix, ndata, "0", keeper_data.nfet) }}
{%- endif -%}
{%- endmacro %}

{%- macro enable_tree(inputs) -%}
Xanyfirst {{ (inputs + ["0", "0", "0", "0"])[:4] | join(" ") }} 0 0 vpwr vpwr anyfirst {{ cells.first_or }}
Xanyor anyfirst 0 0 0 0 0 vpwr vpwr any {{ keeper_data.enable_or }}
Xanynor anyfirst 0 0 0 0 0 vpwr vpwr anyb {{ keeper_data.enable_nor }}

* enable gates of the other columns' keepers, and the enable wiring
{%- for column in range(columns - 1) %}
{{ fet("anyload" ~ column, "vpwr", "any", "vpwr", keeper_data.pfet) }}
{{ fet("anybload" ~ column, "0", "anyb", "0", keeper_data.nfet) }}
{%- endfor %}
Cany any 0 {{ enable_wire_ff }}f
Canyb anyb 0 {{ enable_wire_ff }}f
{%- endmacro %}

{%- macro dataout(rbl, rblb, q) -%}
{{ fet("inv1p", rblb, rbl, "vpwr", inv1.pfet) }}
{{ fet("inv1n", rblb, rbl, "0", inv1.nfet) }}
{{ fet("inv2p", q, rblb, "vpwr", inv2.pfet) }}
{{ fet("inv2n", q, rblb, "0", inv2.nfet) }}
Cq {{ q }} 0 {{ load_q_ff }}f
{%- endmacro %}

{%- macro initial(nodes, keyword=".ic") -%}
{%- for node, value in nodes %}
{{ keyword }} v({{ node }})={{ value }}
{%- endfor %}
{%- endmacro %}
