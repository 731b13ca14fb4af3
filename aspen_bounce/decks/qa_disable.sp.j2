* qa disable {{ cell }} {{ edge }} edge, slew {{ '%.4g'|format(slew) }} s, load {{ '%.4g'|format(load) }} F, corner {{ corner.name }}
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

* pad driven against the pull, then released
Vc2p c2p 0 {{ data }}
Vc2p_en c2p_en 0 PWL(0 {{ corner.vdd }} {{ start }} {{ corner.vdd }} {{ end }} 0)
Vpull pull 0 {{ pull }}
Rpull pad pull {{ resistance }}
Xdut {{ ports|join(' ') }} {{ cell }}
Cload pad 0 {{ load }}

.control
set num_threads=1
save v(pad) v(c2p_en) {{ saves|join(' ') }}
tran {{ step }} {{ stop }}
let driver = {{ current }}
meas tran held find driver at={{ held_at }}
meas tran pad_held find v(pad) at={{ held_at }}
let ninety = 0.9 * held
let tenth = 0.1 * held
meas tran delay trig v(c2p_en) val={{ corner.vdd / 2 }} fall=1 targ driver val=$&tenth fall=1
meas tran transition trig driver val=$&ninety fall=1 targ driver val=$&tenth fall=1
{% for name in names %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
quit
.endc
.end
