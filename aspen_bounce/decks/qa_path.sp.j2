* qa timed path {{ driver }} to {{ receiver }} through {{ package }}{{ '' if inductance else ' without L' }}, board {{ '%.4g'|format(board) }} F, slew {{ '%.4g'|format(slew) }} s, p2c load {{ '%.4g'|format(load) }} F, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} vddio={{ corner.vddio }}

{{ subcircuits }}

* supplies of both pads
Vvdd vdd 0 {{ corner.vdd }}
Vvss vss 0 0
Viovdd iovdd 0 {{ corner.vddio }}
Viovss iovss 0 0

* driver, c2p rises then falls
{% for name, level in ties %}
V{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
Vc2p c2p 0 PWL(0 0 {{ rise_start }} 0 {{ rise_end }} {{ corner.vdd }} {{ fall_start }} {{ corner.vdd }} {{ fall_end }} 0)
Xdriver {{ driver_nodes|join(' ') }} {{ driver }}

* package from the die to the board, and the board
Cpackage die 0 {{ capacitance }}
{% if inductance %}
Rpackage die package {{ resistance }}
Lpackage package board {{ inductance }}
{% else %}
Rpackage die board {{ resistance }}
{% endif %}
Cboard board 0 {{ board }}

* receiver on the board node
Xreceiver {{ receiver_nodes|join(' ') }} {{ receiver }}
Cload p2c 0 {{ load }}

.control
set num_threads=1
save v(c2p) v(board) v(p2c)
tran {{ step }} {{ stop }}
meas tran path_rise trig v(c2p) val={{ corner.vdd / 2 }} rise=1 targ v(p2c) val={{ corner.vdd / 2 }} rise=1
meas tran path_fall trig v(c2p) val={{ corner.vdd / 2 }} fall=1 targ v(p2c) val={{ corner.vdd / 2 }} fall=1
meas tran last_rise trig v(c2p) val={{ corner.vdd / 2 }} rise=1 targ v(p2c) val={{ corner.vdd / 2 }} rise=last
meas tran last_fall trig v(c2p) val={{ corner.vdd / 2 }} fall=1 targ v(p2c) val={{ corner.vdd / 2 }} fall=last
meas tran board_rise trig v(c2p) val={{ corner.vdd / 2 }} rise=1 targ v(board) val={{ corner.vddio / 2 }} rise=1
meas tran board_fall trig v(c2p) val={{ corner.vdd / 2 }} fall=1 targ v(board) val={{ corner.vddio / 2 }} fall=1
meas tran level_start find v(p2c) at={{ rise_start }}
meas tran level_high find v(p2c) at={{ fall_start }}
meas tran level_end find v(p2c) at={{ end }}
meas tran board_high find v(board) at={{ fall_start }}
meas tran board_end find v(board) at={{ end }}
{% for name in names %}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
quit
.endc
.end
