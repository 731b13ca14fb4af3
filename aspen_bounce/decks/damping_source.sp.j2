* damping source drop of {{ cell }} x{{ count }}, rd {{ rd }} Ohm, scale {{ scale }}, {{ leg }} leg, corner {{ corner.name }}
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

{% if leg == "iovss" %}
* c2p low turns the output NMOS on, and the pad sinks the forced current from iovdd
Vc2p c2p 0 0
Vsense iovdd feed 0
Ipad feed pad {{ forced }}
{% else %}
* c2p high turns the output PMOS on, and the pad sources the forced current into iovss
Vc2p c2p 0 {{ corner.vdd }}
Ipad pad feed {{ forced }}
Vsense feed iovss 0
{% endif %}
Xdut c2p iovdd iovss pad vdd vss {{ cell }} mult={{ count }} rd={{ rd }} scale={{ scale }}

.control
set num_threads=1
op
{% if leg == "iovss" %}
let source_drop = v(xdut.source_iovss) - v(iovss)
{% else %}
let source_drop = v(iovdd) - v(xdut.source_iovdd)
{% endif %}
let pad_current = i(vsense)
echo "source_drop = $&source_drop"
echo "pad_current = $&pad_current"
quit
.endc
.end
