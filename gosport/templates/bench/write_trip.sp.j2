{#- =============================================================================
    write_trip.sp.j2  WBL sweep that flips a stored 1
    ============================================================================= -#}
{% extends "bench/base.sp.j2" %}
{% import "bench/parts.j2" as parts with context %}

{%- block circuit %}
* one pair, word 0 open to WBL, word 1 closed
{{ parts.tile("1", "wbl", "vpwr", "0", "vpwr", "0", "0", "0") }}
Vwbl wbl 0 {vdd}

* word 0 holds 1, word 1 holds 0
{{- parts.initial(nodeset, ".nodeset") }}
{%- endblock %}

{%- block control %}
dc vwbl {{ vdd }} 0 -{{ step_v }}
let held_v = v(x1.q0)[0] - v(x1.qb0)[0]
print held_v

* A cell that never flips leaves flip_wbl at -1 and prints 0
let flip_wbl = -1
meas dc flip_wbl when v(x1.q0)=v(x1.qb0) fall=1
if flip_wbl < 0
  let trip_mv = {{ no_trip_mv }}
else
  let trip_mv = flip_wbl * 1000
end
print trip_mv
{%- endblock %}
