* ssn {{ cell }} x{{ count }} in {{ package.name }}, {{ drivers|length }} instance(s), corner {{ corner.name }}{% if late is defined %}, then x{{ late.count }} {{ late.launch }}{% endif +%}
{% for line in corner.model_lines() %}
{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }} vddio={{ corner.vddio }}

{{ subcircuits }}

* board supplies; board ground is node 0
Vboard_vdd vdd_b 0 {{ corner.vdd }}
Vboard_iovdd iovdd_b 0 {{ corner.vddio }}

{% if ideal %}
* ideal supplies: the die rails are the board's
Vdie_vdd vdd_d 0 {{ corner.vdd }}
Vdie_vss vss_d 0 0
Vdie_iovdd iovdd_d 0 {{ corner.vddio }}
Vdie_iovss iovss_d 0 0
{% else %}
* package connections, die node to board: series R and L, C to board ground
{% for supply in supplies %}
R{{ supply.name }} {{ supply.name }}_d {{ supply.name }}_m {{ supply.resistance }}
L{{ supply.name }} {{ supply.name }}_m {{ supply.board }} {{ supply.inductance }}
C{{ supply.name }} {{ supply.name }}_d 0 {{ supply.capacitance }}
{% endfor %}

{% if decoupling %}
* core decoupling, damped by its series resistance
Rdecoupling vdd_d decoupling_m {{ decoupling.resistance }}
Cdecoupling decoupling_m vss_d {{ decoupling.capacitance }}
{% endif %}
{% endif %}

* c2p from a core driver on the die rails: vss_d + share * (vdd_d - vss_d)
{% if ac %}
Vshare share 0 0
Iprobe 0 iovss_d DC 0 AC 1
{% elif share_points %}
Vshare share 0 PWL({{ share_points }})
{% else %}
Vshare share 0 PWL(0 0 {{ rise_start }} 0 {{ rise_end }} 1 {{ fall_start }} 1 {{ fall_end }} 0)
{% endif %}
Bc2p c2p 0 V = v(vss_d) + v(share) * (v(vdd_d) - v(vss_d))

* drivers, each with its signal path and board load
{% for driver in drivers %}
X{{ driver.name }} {{ driver.nodes|join(' ') }} {{ cell }}{% if driver.mult is not none %} mult={{ driver.mult }}{{ driver.parameters }}{% endif %}

{% if loaded %}
Rpath_{{ driver.name }} pad_{{ driver.name }} path_{{ driver.name }} {{ driver.resistance }}
Lpath_{{ driver.name }} path_{{ driver.name }} board_{{ driver.name }} {{ driver.inductance }}
Cpath_{{ driver.name }} pad_{{ driver.name }} 0 {{ driver.capacitance }}
Cload_{{ driver.name }} board_{{ driver.name }} 0 {{ driver.load }}
{% else %}
Rpath_{{ driver.name }} pad_{{ driver.name }} board_{{ driver.name }} 1e9
{% endif %}
{% endfor %}
{% if quiet %}

* quiet output on the same die rails, launched on its own
Vshare_q share_q 0 PWL({{ quiet.share_points }})
Bc2p_q c2p_q 0 V = v(vss_d) + v(share_q) * (v(vdd_d) - v(vss_d))
Xq {{ quiet.nodes|join(' ') }} {{ cell }}
Rpath_q pad_q path_q {{ quiet.resistance }}
Lpath_q path_q board_q {{ quiet.inductance }}
Cpath_q pad_q 0 {{ quiet.capacitance }}
Cload_q board_q 0 {{ quiet.load }}
{% endif %}
{% if late is defined %}

* second group on the same die rails, with its own c2p source and signal path
Vshare_{{ late.name }} share_{{ late.name }} 0 PWL({{ late.share_points }})
Bc2p_{{ late.name }} c2p_{{ late.name }} 0 V = v(vss_d) + v(share_{{ late.name }}) * (v(vdd_d) - v(vss_d))
X{{ late.name }} {{ late.nodes|join(' ') }} {{ cell }} mult={{ late.mult }}
Rpath_{{ late.name }} pad_{{ late.name }} path_{{ late.name }} {{ late.resistance }}
Lpath_{{ late.name }} path_{{ late.name }} board_{{ late.name }} {{ late.inductance }}
Cpath_{{ late.name }} pad_{{ late.name }} 0 {{ late.capacitance }}
Cload_{{ late.name }} board_{{ late.name }} 0 {{ late.load }}
{% endif %}

.control
set num_threads=1
{% if ac %}
ac dec {{ ac.points }} {{ ac.start }} {{ ac.stop }}
meas ac peak_frequency max_at vm(iovss_d)
meas ac peak_impedance max vm(iovss_d)
echo "peak_frequency = $&peak_frequency"
echo "peak_impedance = $&peak_impedance"
set wr_singlescale
set numdgt=10
wrdata {{ waves_file }} vm(iovss_d)
{% else %}
set wr_singlescale
set numdgt=10
tran {{ sample }} {{ stop }} 0 {{ step }}
linearize
wrdata {{ waves_file }} {{ waves|join(' ') }}
{% endif %}
quit
.endc
.end
