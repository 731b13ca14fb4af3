* capacitance {{ cell }} pin {{ pin }}, corner {{ corner.name }}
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

* ramp on the pin, loads on the outputs
Vin {{ pin }} 0 PULSE(0 {{ swing }} {{ start }} {{ ramp }} {{ ramp }} {{ width }} {{ period }})
Xdut {{ ports|join(' ') }} {{ cell }}
{% for name, load in loads.items() %}
Cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }}
meas tran charge_rise integ i(vin) from={{ start }} to={{ rise_end }}
meas tran charge_fall integ i(vin) from={{ fall_start }} to={{ stop }}
echo "charge_rise = $&charge_rise"
echo "charge_fall = $&charge_fall"
quit
.endc
.end
