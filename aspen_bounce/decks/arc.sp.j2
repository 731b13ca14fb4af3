* arc {{ cell }} {{ related }} to {{ pin }}, corner {{ corner.name }}, {{ points|length }} points
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} vddio={{ corner.vddio }}

{{ subcircuits }}

* supplies and ties
Vvdd vdd 0 {{ corner.vdd }}
Vvss vss 0 0
Viovdd iovdd 0 {{ corner.vddio }}
Viovss iovss 0 0
{% for name, level in ties.items() %}
V{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

* input ramp and load
Vin {{ related }} 0 PULSE(0 {{ in_swing }} 0 1n 1n 10n 100n)
Xdut {{ ports|join(' ') }} {{ cell }}
Cload {{ pin }} 0 1p

.control
set num_threads=1
{% for point in points %}

* point {{ point.index }}: slew {{ '%.4g'|format(point.slew) }} s, load {{ '%.4g'|format(point.load) }} F
alter @vin[pulse] = [ 0 {{ in_swing }} {{ point.start }} {{ point.ramp }} {{ point.ramp }} {{ point.width }} {{ point.period }} ]
alter cload = {{ point.load }}
tran {{ step }} {{ point.stop }}
meas tran p{{ point.index }}_in_rise when v({{ related }})={{ in_swing / 2 }} rise=1
meas tran p{{ point.index }}_in_fall when v({{ related }})={{ in_swing / 2 }} fall=1
{% for edge in ('rise', 'fall') %}
{% for level, fraction in (('lo', 0.1), ('mid', 0.5), ('hi', 0.9)) %}
meas tran p{{ point.index }}_out_{{ edge }}_{{ level }} when v({{ pin }})={{ out_swing * fraction }} {{ edge }}=1
{% endfor %}
{% endfor %}
meas tran p{{ point.index }}_end_first find v({{ pin }}) at={{ point.first_end }}
meas tran p{{ point.index }}_end_second find v({{ pin }}) at={{ point.second_end }}
{% for name in point.names %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
