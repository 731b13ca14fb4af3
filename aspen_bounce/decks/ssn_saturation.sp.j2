* ssn saturation current of {{ cell }}'s output NMOS, pad held at vddio, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} vddio={{ corner.vddio }}

{{ subcircuits }}

Vvdd vdd 0 {{ corner.vdd }}
Vvss vss 0 0
Viovdd iovdd 0 {{ corner.vddio }}
Viovss iovss 0 0

* c2p low turns the output NMOS on; c2p_en, where the cell has it, is high
Vc2p c2p 0 0
{% if enabled %}
Vc2p_en c2p_en 0 {{ corner.vdd }}
{% endif %}
Vpad pad 0 {{ corner.vddio }}
Xdut {{ ports|join(' ') }} {{ cell }}

.control
set num_threads=1
op
let saturation_current = -i(vpad)
echo "saturation_current = $&saturation_current"
quit
.endc
.end
