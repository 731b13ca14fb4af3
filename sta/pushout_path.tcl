# Pushout on one output pad: c2p to pad before and after reading the pushout SDF. A preamble sets
# liberty, slew (ns), loads (pF) and sdf (the file of python -m aspen_bounce.studies.ssn.sdf).
read_liberty $liberty

# The first library read sets the command units, so ours go after it
set_cmd_units -time ns -capacitance pF
read_verilog [file join [file dirname [info script]] pushout_path.v]
link_design pushout_path
set_input_transition $slew [get_ports c2p]

# The arrival at pad of each edge and load: delay STEP EDGE LOAD TIME. OpenSTA adds an INCREMENT to the
# arc delay it holds when read_sdf runs, so the loads before the SDF are timed last to first and the SDF
# is read on the delays of the first load.
foreach step {before after} order [list [lreverse $loads] $loads] {
  if {$step eq "after"} {
    read_sdf $sdf
  }
  foreach load $order {
    set_load $load [get_ports pad]
    foreach edge {rise fall} {
      set ends [find_timing_paths -unconstrained -${edge}_from [get_ports c2p] -${edge}_to [get_ports pad]]
      set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
      puts "delay $step $edge $load $arrival"
    }
  }
}
