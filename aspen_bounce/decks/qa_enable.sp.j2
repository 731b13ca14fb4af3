* qa enable {{ cell }} {{ edge }} edge, slew {{ '%.4g'|format(slew) }} s, load {{ '%.4g'|format(load) }} F, corner {{ corner.name }}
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

* data level and enable ramp
Vc2p c2p 0 {{ data }}
Vc2p_en c2p_en 0 PWL(0 0 {{ start }} 0 {{ end }} {{ corner.vdd }})
Xdut {{ ports|join(' ') }} {{ cell }}
Cload pad 0 {{ load }}

* The switch holds the pad at the other rail through 1 Ohm and opens as the enable ramp starts
Vheld held 0 {{ held }}
Vlet_go let_go 0 PWL(0 1 {{ start }} 1 {{ opened }} 0)
Shold pad held let_go 0 hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
save v(pad) v(c2p_en)
tran {{ step }} {{ stop }}
meas tran pad_start find v(pad) at={{ start }}
meas tran pad_end find v(pad) at={{ settled }}
meas tran delay trig v(c2p_en) val={{ corner.vdd / 2 }} rise=1 targ v(pad) val={{ corner.vddio / 2 }} {{ edge }}=1
meas tran transition trig v(pad) val={{ first }} {{ edge }}=1 targ v(pad) val={{ second }} {{ edge }}=1
{% for name in names %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
quit
.endc
.end
