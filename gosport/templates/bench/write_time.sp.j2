{#- =============================================================================
    write_time.sp.j2  write of the far column through its drivers
    ============================================================================= -#}
{% extends "bench/base.sp.j2" %}
{% import "bench/parts.j2" as parts with context %}

{%- block circuit %}
* write word selects through a bench buffer and the word-line driver
{{ parts.select("w", words[0], "rise", cells.wwl_driver) }}
{{ parts.select("w", words[1], "low", cells.wwl_driver) }}

* far column data, settled before WWL rises. WBL is driven by the write
* driver and WBLB by its inverse, both from D, and the other columns are
* written the same data from fixed bit lines.
Vdata d 0 {{ data }}
Xwdrv d 0 0 vpwr vpwr wbl {{ cells.write_driver }}
Xwdrvb d 0 0 vpwr vpwr wblb {{ cells.write_inverse }}

* the written pair row, every column
{%- for column in range(columns) %}
{%- if column == active %}
{{ parts.tile("r" ~ row ~ "c" ~ column, "wbl", "wblb", "rbl_c" ~ column, "wwl" ~ words[0] ~ "_c" ~ column, "wwl" ~ words[1] ~ "_c" ~ column, "0", "0") }}
{%- else %}
{{ parts.tile("r" ~ row ~ "c" ~ column, other_lines[0], other_lines[1], "rbl_c" ~ column, "wwl" ~ words[0] ~ "_c" ~ column, "wwl" ~ words[1] ~ "_c" ~ column, "0", "0") }}
{%- endif %}
{%- endfor %}

* the rest of the far column's bit lines, every RBL idle
{%- for other in fixed %}
{{ parts.tile("r" ~ other ~ "c" ~ active, "wbl", "wblb", "rbl_c" ~ active, "0", "0", "0", "0") }}
{%- endfor %}
{%- for column in range(columns) %}
Crbl_c{{ column }} rbl_c{{ column }} 0 {{ other_rbl_ff }}f
{%- endfor %}

* stored data
{{- parts.initial(initial) }}
{%- endblock %}

{%- block control %}
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ step_ps }}p
let vh = {{ half }}
meas tran wwl_edge when v(wwl{{ words[0] }})=vh rise=1

* A cell that never flips leaves flip_edge at -1 and prints the window
let flip_edge = -1
meas tran flip_edge when v(xr{{ row }}c{{ active }}.q0)=v(xr{{ row }}c{{ active }}.qb0) {{ flip }}=1
if flip_edge < 0
  let write_ns = {{ window_ns }}
else
  let write_ns = (flip_edge - wwl_edge) * 1e9
end
print write_ns
{%- endblock %}
