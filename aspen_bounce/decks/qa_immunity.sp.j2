* qa noise {{ cell }} pad to p2c, noise_immunity_{{ side }}, width {{ '%.4g'|format(width) }} s, height {{ '%.4g'|format(height) }} V, load {{ '%.4g'|format(load) }} F, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} vddio={{ corner.vddio }}

{{ subcircuits }}

* supplies
Vvdd vdd 0 {{ corner.vdd }}
Vvss vss 0 0
Viovdd iovdd 0 {{ corner.vddio }}
Viovss iovss 0 0

* driver off
{% for name in off %}
V{{ name }} {{ name }} 0 0
{% endfor %}

* triangle on the pad, flat top of {{ top }} s
Vpad pad 0 PULSE({{ rest }} {{ peak }} {{ start }} {{ half }} {{ half }} {{ top }} {{ period }})
Xdut {{ ports|join(' ') }} {{ cell }}
Cload p2c 0 {{ load }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran rest find v(p2c) at={{ start }}
meas tran extreme {{ 'max' if side == 'low' else 'min' }} v(p2c) from={{ start }} to={{ stop }}
meas tran end find v(p2c) at={{ end }}
{% for name in names %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
quit
.endc
.end
