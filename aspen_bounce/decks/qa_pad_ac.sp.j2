* qa pad capacitance {{ cell }}, small signal at {{ frequency }} Hz, corner {{ corner.name }}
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

* driver off, pad at mid-rail
{% for name in off %}
V{{ name }} {{ name }} 0 0
{% endfor %}
Vpad pad 0 DC {{ corner.vddio / 2 }} AC 1
Xdut {{ ports|join(' ') }} {{ cell }}
{% for name, load in loads.items() %}
Cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
let pad_capacitance = -imag(i(vpad)) / (2 * pi * {{ frequency }})
let pad_conductance = -real(i(vpad))
echo "pad_capacitance = $&pad_capacitance"
echo "pad_conductance = $&pad_conductance"
quit
.endc
.end
