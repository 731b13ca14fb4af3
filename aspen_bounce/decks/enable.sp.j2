* three-state enable {{ cell }} {{ related }} to {{ pin }}, corner {{ corner.name }}, {{ points|length }} points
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

* data level, enable ramp and load
Vdata {{ data }} 0 0
Vin {{ related }} 0 PULSE({{ in_from }} {{ in_to }} 0 1n 1n 10n 100n)
Xdut {{ ports|join(' ') }} {{ cell }}
Cload {{ pin }} 0 1p

* The pad starts at the rail opposite its edge and is let go as the enable ramp starts
Vhold hold 0 0
Vrelease release 0 PULSE(1 0 {{ release }} 1p 1p 1 2)
Shold {{ pin }} hold release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
{% for point in points %}
{% for edge in edges %}

* point {{ point.index }} {{ edge.name }}: slew {{ '%.4g'|format(point.slew) }} s, load {{ '%.4g'|format(point.load) }} F
alter vdata dc = {{ edge.data }}
alter vhold dc = {{ edge.hold }}
alter @vin[pulse] = [ {{ in_from }} {{ in_to }} {{ point.start }} {{ point.ramp }} {{ point.ramp }} 1 2 ]
alter cload = {{ point.load }}
tran {{ step }} {{ point.edge_stop }}
meas tran p{{ point.index }}_{{ edge.name }}_in when v({{ related }})={{ in_swing / 2 }} {{ in_edge }}=1
meas tran p{{ point.index }}_{{ edge.name }}_start find v({{ pin }}) at={{ point.start }}
{% for level, fraction in (('lo', 0.1), ('mid', 0.5), ('hi', 0.9)) %}
meas tran p{{ point.index }}_{{ edge.name }}_{{ level }} when v({{ pin }})={{ out_swing * fraction }} {{ edge.name }}=1
{% endfor %}
meas tran p{{ point.index }}_{{ edge.name }}_end find v({{ pin }}) at={{ point.edge_end }}
{% for name in ('in', 'start', 'lo', 'mid', 'hi', 'end') %}
echo "p{{ point.index }}_{{ edge.name }}_{{ name }} = $&p{{ point.index }}_{{ edge.name }}_{{ name }}"
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
