* qa pad capacitance {{ cell }}, small signal at {{ frequency }} Hz and {{ biases|length }} pad levels, corner {{ corner.name }}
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

* driver off, pad biased at each level in turn
{% for name in off %}
V{{ name }} {{ name }} 0 0
{% endfor %}
Vpad pad 0 DC 0 AC 1
Xdut {{ ports|join(' ') }} {{ cell }}
{% for name, load in loads.items() %}
Cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
{% for bias in biases %}
alter vpad dc = {{ bias }}
ac lin 1 {{ frequency }} {{ frequency }}
let capacitance = -imag(i(vpad)) / (2 * pi * {{ frequency }})
echo "pad_capacitance_{{ loop.index0 }} = $&capacitance"
destroy all
{% endfor %}
quit
.endc
.end
