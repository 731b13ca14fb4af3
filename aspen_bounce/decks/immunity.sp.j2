* immunity {{ cell }} {{ pin }} to {{ output }}, noise_immunity_{{ side }}, load {{ '%.4g'|format(load) }} F, corner {{ corner.name }}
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

* the pad rests here; each step alters this source to its own triangle
Vnoise {{ pin }} 0 PWL(0 {{ rest }} 1e-09 {{ rest }} 2e-09 {{ rest }} 3e-09 {{ rest }})
Xdut {{ ports|join(' ') }} {{ cell }}
Cload {{ output }} 0 {{ load }}

.control
set num_threads=1
.endc
.end
