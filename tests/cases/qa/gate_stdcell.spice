* Test netlist for the core gate row, shaped as the kit's sg13g2_stdcell SPICE; the devices are made up.
.subckt gate_buf X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt gate_nand Y A B VDD VSS
XN0 Y A mid VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 mid B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
