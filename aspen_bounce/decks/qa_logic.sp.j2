* qa three-state logic {{ cell }}, operating points, corner {{ corner.name }}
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

* inputs and the pad's pull, set before each operating point
Vc2p c2p 0 0
Vc2p_en c2p_en 0 0
Vpull pull 0 0
Rpull pad pull {{ resistance }}
Xdut {{ ports|join(' ') }} {{ cell }}

.control
set num_threads=1
{% for run in runs %}

alter vc2p dc = {{ run.c2p }}
alter vc2p_en dc = {{ run.c2p_en }}
alter vpull dc = {{ run.pull }}
op
let {{ run.name }} = v(pad)
echo "{{ run.name }} = $&{{ run.name }}"
{% endfor %}
quit
.endc
.end
