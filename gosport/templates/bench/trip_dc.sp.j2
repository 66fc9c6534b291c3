* trip_dc.sp  write trip by a DC sweep of one bit line from a held state
{{ header }}
.option klu

Vvpwr vpwr 0 {vdd}
Vrwl  rwl  0 0
Vrbl  rbl  0 0
Vwwl0 wwl0 0 0
Vwwl1 wwl1 0 0
Vwbl  wbl  0 {vdd}
Vwblb wblb 0 {vdd}
Xdut wbl wblb rbl wwl0 wwl1 rwl rwl vpwr 0 {{ cell }}
.nodeset{% for node, level in nodeset.items() %} v(xdut.{{ node }})={{ level }}{% endfor %}

.control
{%- for word, swept, high, low in sweeps %}

* word {{ word }}, {{ high }} holding 1, {{ swept }} swept down
alter vwwl{{ word }} dc = {{ vdd }}
dc v{{ swept }} {{ vdd }} 0 -{{ step }}
let held_word{{ word }}_{{ swept }} = v(xdut.{{ high }})[0] - v(xdut.{{ low }})[0]
print held_word{{ word }}_{{ swept }}
meas dc trip_word{{ word }}_{{ swept }} when v(xdut.{{ high }})=v(xdut.{{ low }}) fall=1
alter vwwl{{ word }} dc = 0
{%- endfor %}
.endc
.end
