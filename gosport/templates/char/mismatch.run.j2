{#- =============================================================================
    mismatch.run.j2  control script of the drive and mismatch points
    ============================================================================= -#}
{% import "char/parts.j2" as parts with context -%}
*ng_script
{{ parts.script_setup(circuit) }}

* Each reset of the mismatch library takes about a second, so the points
* differ by supply and by a one-step temperature sweep, never by a reset,
* and every point sees the same mismatch draws.

* Drive with mismatch off. At -40 C and 125 C this gave the nominal
* section's currents to every printed digit.
alterparam MC_MM_SWITCH=0
reset
{%- for point in points %}
alter Vvdd dc={{ point.vdd }}
dc temp {{ point.temp }} {{ point.temp }} 1
wrdata {{ point.drive_output }} {{ drive_vectors }}
{%- endfor %}

* mismatch samples
alterparam MC_MM_SWITCH=1
setseed {{ seed }}
reset
{%- for point in points %}
alter Vvdd dc={{ point.vdd }}
dc temp {{ point.temp }} {{ point.temp }} 1
wrdata {{ point.sample_output }} {{ sample_vectors }}
{%- endfor %}
quit
