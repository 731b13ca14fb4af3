* three-state disable {{ cell }} {{ related }} to {{ pin }}, corner {{ corner.name }}, {{ points|length }} points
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

* data level, enable ramp, load and the pull to the other rail
Vdata {{ data }} 0 0
Vin {{ related }} 0 PULSE({{ in_from }} {{ in_to }} 0 1n 1n 10n 100n)
Xdut {{ ports|join(' ') }} {{ cell }}
Cload {{ pin }} 0 1p
Vpull pull 0 0
Rpull {{ pin }} pull {{ '%.6g'|format(pull_resistance) }}

.control
set num_threads=1
{% for point in points %}
{% for edge in edges %}

* point {{ point.index }} {{ edge.name }}: slew {{ '%.4g'|format(point.slew) }} s, load {{ '%.4g'|format(point.load) }} F
alter vdata dc = {{ edge.data }}
alter vpull dc = {{ edge.pull }}
alter @vin[pulse] = [ {{ in_from }} {{ in_to }} {{ point.start }} {{ point.ramp }} {{ point.ramp }} 1 2 ]
alter cload = {{ point.load }}
save v({{ related }}) v({{ pin }}) {{ edge.saves|join(' ') }}
tran {{ step }} {{ point.edge_stop }}

* The driver's channel current, so that the pull's RC and the pad's own capacitance stay out
let driver = {{ edge.driver }}
meas tran p{{ point.index }}_{{ edge.name }}_held find driver at={{ point.start }}
meas tran p{{ point.index }}_{{ edge.name }}_start find v({{ pin }}) at={{ point.start }}
let upper = 0.9 * p{{ point.index }}_{{ edge.name }}_held
let lower = 0.1 * p{{ point.index }}_{{ edge.name }}_held
meas tran p{{ point.index }}_{{ edge.name }}_in when v({{ related }})={{ in_swing / 2 }} {{ in_edge }}=1
meas tran p{{ point.index }}_{{ edge.name }}_upper when driver=$&upper fall=1
meas tran p{{ point.index }}_{{ edge.name }}_lower when driver=$&lower fall=1
meas tran p{{ point.index }}_{{ edge.name }}_end find driver at={{ point.edge_end }}
{% for name in ('held', 'start', 'in', 'upper', 'lower', 'end') %}
echo "p{{ point.index }}_{{ edge.name }}_{{ name }} = $&p{{ point.index }}_{{ edge.name }}_{{ name }}"
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
