# Pushout on one output pad: c2p to pad before and after sourcing the pushout Tcl. A preamble sets
# liberty, slew (ns), load (pF) and pushout (the file of python -m aspen_bounce.pushout_tcl).
read_liberty $liberty

# The first library read sets the command units, so ours go after it
set_cmd_units -time ns -capacitance pF
read_verilog [file join [file dirname [info script]] pushout_path.v]
link_design pushout_path

set_input_transition $slew [get_ports c2p]
set_load $load [get_ports pad]

# The arrival at pad of each edge, to 1e-9 ns: delay STEP EDGE TIME
proc report_pushout_path {step} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -${edge}_from [get_ports c2p] -${edge}_to [get_ports pad]]
    set arrival [sta::time_sta_ui [[[lindex $ends 0] path] arrival]]
    puts [format "delay %s %s %.9f" $step $edge $arrival]
  }
}

report_pushout_path before
source $pushout
report_pushout_path after
