# Which arcs of a netlist the pushout SDF annotates. A preamble sets liberty, verilog, design and sdf.
read_liberty $liberty
read_verilog $verilog
link_design $design
read_sdf $sdf
report_annotated_delay -cell -report_annotated
