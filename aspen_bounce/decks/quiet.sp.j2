* quiet driver {{ cell }} held {{ side }} in {{ package.name }}, pulse on {{ rail }}, receiver {{ receiver }} with {{ '%.4g'|format(load) }} F on p2c, corner {{ corner.name }}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} vddio={{ corner.vddio }}

{{ subcircuits }}

* die core rails and the driver's other io rail, ideal
Vvdd vdd 0 {{ corner.vdd }}
Vvss vss 0 0
{% if rail == 'iovss' %}
Viovdd iovdd 0 {{ corner.vddio }}
{% else %}
Viovss iovss 0 0
{% endif %}

* the driver's source rail rests here; each step alters this source to its own triangle
Vnoise {{ rail }} 0 PWL(0 {{ rest }} 1e-09 {{ rest }} 2e-09 {{ rest }} 3e-09 {{ rest }})

* the driver held on, with its signal path and board load
Vc2p c2p 0 {{ c2p }}
Xdriver {{ driver_ports|join(' ') }} {{ cell }}
Rpath pad path {{ path.resistance }}
Lpath path board {{ path.inductance }}
Cpath pad 0 {{ path.capacitance }}
Cboard board 0 {{ board_load }}

* the receiving chip on ideal supplies, through its own signal path
Vrx_vdd rx_vdd 0 {{ corner.vdd }}
Vrx_vss rx_vss 0 0
Vrx_iovdd rx_iovdd 0 {{ corner.vddio }}
Vrx_iovss rx_iovss 0 0
Rpath_rx board path_rx {{ path.resistance }}
Lpath_rx path_rx pad_rx {{ path.inductance }}
Cpath_rx pad_rx 0 {{ path.capacitance }}
Xreceiver {{ receiver_ports|join(' ') }} {{ receiver }}
Cload p2c 0 {{ load }}

.control
set num_threads=1
.endc
.end
