# Timed path of make qa, c2p of the driver pad to p2c of the receiver pad. A generated preamble sets
# liberty, verilog, design, slew (ns) and load (pF), and either spef, sdf_out and sdf_digits for the
# first run or sdf for the run that reads the SDF back.
set_cmd_units -time ns -capacitance pF
read_liberty $liberty
read_verilog $verilog
link_design $design

# parasitics or annotated delays
if {[info exists spef]} {
  read_spef $spef
} else {
  read_sdf $sdf
}

set_input_transition $slew [get_ports c2p]
set_load $load [get_ports p2c]

# One line per pin of each edge's path: arrival EDGE PIN TIME
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports c2p] -${edge}_to [get_ports p2c]]
  foreach point [get_property [lindex $ends 0] points] {
    puts "arrival $edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
  }
}

if {[info exists sdf_out]} {
  write_sdf -digits $sdf_digits $sdf_out
}
