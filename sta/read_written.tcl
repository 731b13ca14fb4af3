# Readers row of make qa: OpenSTA reads the SPEF and the SDF that the timed path wrote. A generated
# preamble sets liberty, verilog, design, net, spef and sdf.
set_cmd_units -time ns -capacitance pF
read_liberty $liberty
read_verilog $verilog
link_design $design

puts "step spef"
read_spef $spef
report_net -digits 6 $net

puts "step sdf"
read_sdf $sdf
report_annotated_delay
