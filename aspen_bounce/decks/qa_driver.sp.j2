* qa driver {{ cell }} c2p to pad, slew {{ '%.4g'|format(slew) }} s, load {{ '%.4g'|format(load) }} F, corner {{ corner.name }}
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

* driver on, c2p rises then falls
{% if enabled %}
Vc2p_en c2p_en 0 {{ corner.vdd }}
{% endif %}
Vc2p c2p 0 PWL(0 0 {{ rise_start }} 0 {{ rise_end }} {{ corner.vdd }} {{ fall_start }} {{ corner.vdd }} {{ fall_end }} 0)
Xdut {{ ports|join(' ') }} {{ cell }}
Cload pad 0 {{ load }}

.control
set num_threads=1
save v(c2p) v(pad)
tran {{ step }} {{ stop }}
meas tran cell_rise trig v(c2p) val={{ core_half }} rise=1 targ v(pad) val={{ pad_half }} rise=1
meas tran rise_transition trig v(pad) val={{ pad_low }} rise=1 targ v(pad) val={{ pad_high }} rise=1
meas tran cell_fall trig v(c2p) val={{ core_half }} fall=1 targ v(pad) val={{ pad_half }} fall=1
meas tran fall_transition trig v(pad) val={{ pad_high }} fall=1 targ v(pad) val={{ pad_low }} fall=1
meas tran level_start find v(pad) at={{ rise_start }}
meas tran level_high find v(pad) at={{ fall_start }}
meas tran level_end find v(pad) at={{ end }}
{% for name in names %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
quit
.endc
.end
