* qa receiver {{ cell }} pad to p2c, slew {{ '%.4g'|format(slew) }} s, {% if gate %}p2c into {{ gate.name }}{% else %}load {{ '%.4g'|format(load) }} F{% endif %}, corner {{ corner.name }}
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

* driver off, pad rises then falls
{% for name in off %}
V{{ name }} {{ name }} 0 0
{% endfor %}
Vpad pad 0 PWL(0 0 {{ rise_start }} 0 {{ rise_end }} {{ corner.vddio }} {{ fall_start }} {{ corner.vddio }} {{ fall_end }} 0)
Xdut {{ ports|join(' ') }} {{ cell }}
{% if gate %}
* p2c into one core gate at transistor level, its output open
Xgate {{ gate.nodes|join(' ') }} {{ gate.name }}
{% else %}
Cload p2c 0 {{ load }}
{% endif %}

.control
set num_threads=1
tran {{ step }} {{ stop }}
meas tran cell_rise trig v(pad) val={{ corner.vddio / 2 }} rise=1 targ v(p2c) val={{ corner.vdd / 2 }} rise=1
meas tran rise_transition trig v(p2c) val={{ corner.vdd * 0.1 }} rise=1 targ v(p2c) val={{ corner.vdd * 0.9 }} rise=1
meas tran cell_fall trig v(pad) val={{ corner.vddio / 2 }} fall=1 targ v(p2c) val={{ corner.vdd / 2 }} fall=1
meas tran fall_transition trig v(p2c) val={{ corner.vdd * 0.9 }} fall=1 targ v(p2c) val={{ corner.vdd * 0.1 }} fall=1
meas tran level_start find v(p2c) at={{ rise_start }}
meas tran level_high find v(p2c) at={{ fall_start }}
meas tran level_end find v(p2c) at={{ end }}
{% for name in names %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
quit
.endc
.end
