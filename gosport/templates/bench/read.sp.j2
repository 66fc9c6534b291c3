{#- =============================================================================
    read.sp.j2  read benches of the far column
    ============================================================================= -#}
{% extends "bench/base.sp.j2" %}
{% import "bench/parts.j2" as parts with context %}

{%- block circuit %}
* read word selects through a bench buffer and the word-line driver
{%- for line in selects %}
{{ parts.select("r", line.word, line.shape, cells.rwl_driver) }}
{%- endfor %}

* pair rows that switch, every column
{%- for row in switched %}
{%- for column in range(columns) %}
{{ parts.tile("r" ~ row.index ~ "c" ~ column, "vpwr", "vpwr", "rbl" if column == active else "rbl_c" ~ column, "0", "0", "rwl" ~ row.words[0] ~ "_c" ~ column, "rwl" ~ row.words[1] ~ "_c" ~ column) }}
{%- endfor %}
{%- endfor %}

* the rest of the far column's RBL, the other columns' RBL
{%- for row in fixed %}
{{ parts.tile("r" ~ row ~ "c" ~ active, "vpwr", "vpwr", "rbl", "0", "0", "0", "0") }}
{%- endfor %}
{%- for column in range(columns) if column != active %}
Crbl_c{{ column }} rbl_c{{ column }} 0 {{ other_rbl_ff }}f
{%- endfor %}

* data out and keeper
{{ parts.dataout("rbl", "rblb", "q") }}
{{ parts.keeper("", "rbl", "rblb", "rblb", "any", "anyb") }}
{%- if keeper_data.kind == "gated" %}

* keeper enable from the selects of the case
{{ parts.enable_tree(enable_inputs) }}
{%- endif %}

* stored data and start state
{{- parts.initial(initial) }}
{%- endblock %}

{%- block control %}
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p
let vh = {{ half }}
{%- if figure == "read" %}
meas tran rwl_edge when v(rwl{{ reference }})=vh rise=1

* A Q that never crosses leaves q_edge at -1 and prints the window
let q_edge = -1
meas tran q_edge when v(q)=vh {{ "rise" if rising else "fall" }}=1
if q_edge < 0
  let read_ns = {{ window_ns }}
else
  let read_ns = (q_edge - rwl_edge) * 1e9
end
print read_ns
{%- else %}
meas tran rbl_least min v(rbl) from={{ edge.start }}n to={{ stop_ns }}n
meas tran q_least min v(q) from={{ edge.start }}n to={{ stop_ns }}n
let dip_v = rbl_least
let qmin_v = q_least
print dip_v
print qmin_v
{%- endif %}
{%- endblock %}
