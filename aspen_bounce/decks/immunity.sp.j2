* immunity {{ cell }} {{ pin }} to {{ output }}, noise_immunity_{{ side }}, width {{ '%.4g'|format(width) }} s, height {{ '%.4g'|format(height) }} V, load {{ '%.4g'|format(load) }} F, corner {{ corner.name }}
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

* triangular pulse from the pad's rest level, base {{ '%.4g'|format(width) }} s
Vnoise {{ pin }} 0 PWL(0 {{ rest }} {{ start }} {{ rest }} {{ start + width / 2 }} {{ peak }} {{ start + width }} {{ rest }})
Xdut {{ ports|join(' ') }} {{ cell }}
Cload {{ output }} 0 {{ load }}

.control
set num_threads=1
tran {{ step }} {{ stop }}
meas tran rest find v({{ output }}) at={{ start }}
meas tran extreme {{ 'max' if side == 'low' else 'min' }} v({{ output }}) from={{ start }} to={{ stop }}
meas tran end find v({{ output }}) at={{ end }}
echo "rest = $&rest"
echo "extreme = $&extreme"
echo "end = $&end"
quit
.endc
.end
