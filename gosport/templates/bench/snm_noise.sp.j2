* snm_noise.sp  hold SNM by series noise sources in the broken loop
{{ header }}
.option klu

Vvpwr vpwr 0 {vdd}
Vrwl  rwl  0 0
Vrbl  rbl  0 0

* Copy a holds q = 1 in both words and copy b holds q = 0. The noise sources
* push each copy toward the other state: the inverter driving the node at 1
* sees its input raised, the one driving the node at 0 sees its input lowered.
Xa vpwr vpwr rbl 0 0 rwl rwl vpwr 0 ina0 ina1 ina2 ina3 {{ cell }}
Xb vpwr vpwr rbl 0 0 rwl rwl vpwr 0 inb0 inb1 inb2 inb3 {{ cell }}
Vna0 ina0 xa.qb0 0
Vna1 xa.q0 ina1 0
Vna2 ina2 xa.qb1 0
Vna3 xa.q1 ina3 0
Vnb0 xb.qb0 inb0 0
Vnb1 inb1 xb.q0 0
Vnb2 xb.qb1 inb2 0
Vnb3 inb3 xb.q1 0
.nodeset v(xa.q0)={{ vdd }} v(xa.qb0)=0 v(xa.q1)={{ vdd }} v(xa.qb1)=0
.nodeset v(xb.q0)=0 v(xb.qb0)={{ vdd }} v(xb.q1)=0 v(xb.qb1)={{ vdd }}

.control
{%- for copy, state in (("a", 1), ("b", 0)) %}
{%- for word in (0, 1) %}
{%- set first = "vn" ~ copy ~ (2 * word) %}
{%- set second = "vn" ~ copy ~ (2 * word + 1) %}
{%- set high = ("q" if state else "qb") ~ word %}
{%- set low = ("qb" if state else "q") ~ word %}

* word {{ word }}, lobe at q = {{ state }}: the largest noise that the cell holds against
let low = 0
let high = {{ half }}
let step = 0
while step < {{ steps }}
  let middle = (low + high) / 2
  alter {{ first }} dc = $&middle
  alter {{ second }} dc = $&middle
  op
  if v(x{{ copy }}.{{ high }}) > v(x{{ copy }}.{{ low }})
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
alter {{ first }} dc = 0
alter {{ second }} dc = 0
let lobe_word{{ word }}_q{{ state }} = low
print lobe_word{{ word }}_q{{ state }}
{%- endfor %}
{%- endfor %}
.endc
.end
