************************************************************************
* Converter case: two pads built from every card kind of the sg13g2_io CDL
************************************************************************

*.BIPOLAR
*.RESI = 2000 
*.SCALE METER
.PARAM

*.GLOBAL sub!
*.PIN sub!

.SUBCKT inverter i o vdd vss
*.PININFO i:I o:O vdd:B vss:B
MN0<1> o i vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP0 o i vdd vdd sg13_lv_pmos m=2 w=4.75u l=130.00n ng=1
.ENDS

.SUBCKT antenna_pair gate iovdd
*.PININFO gate:B iovdd:B
DD0 sub! gate dantenna m=1 w=480n l=480n a=230.4f p=1.92u
DD1 gate iovdd dpantenna m=1 w=480n l=480n a=230.4f p=1.92u
.ENDS

.SUBCKT ballast a b
*.PININFO a:B b:B
RR0 a net1 5.239K $SUB=sub! $[res_rppd] m=1 l=20u w=1u ps=180n trise=0.0 
+ b=0
RR1 net1 b 5.239K $SUB=sub! $[res_rppd] m=1 l=20u w=1u ps=180n trise=0.0 b=0
.ENDS

.SUBCKT tie_leaf tie
*.PININFO tie:B
XR0 tie sub! / ptap1 r=60 A=24.01p Perim=19.6u w=4.9u l=4.9u
.ENDS

.SUBCKT tie_middle tie
*.PININFO tie:B
XI0 tie / tie_leaf
.ENDS

.SUBCKT tie_outer tie
*.PININFO tie:B
XI0<1> tie / tie_middle
.ENDS

.SUBCKT well_tie iovdd nwell
*.PININFO iovdd:B nwell:B
XR0 nwell iovdd / ntap1 r=50 A=24.01p Perim=19.6u w=4.9u l=4.9u
.ENDS

.SUBCKT pad_out c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:B vdd:B vss:B
XI0 c2p net1 vdd vss / inverter
XI1 net1 pad / ballast
XI2 net1 iovdd / antenna_pair
XI3 iovdd net2 / well_tie
XR0 vss sub! / ptap1 r=22.472 A=24.01p Perim=19.6u w=4.9u l=4.9u
XR1 iovss sub! / ptap1 r=169.45m A=5.487n Perim=296.3u w=74.075u l=74.075u
.ENDS

.SUBCKT pad_ground iovdd iovss vdd vss
*.PININFO iovdd:B iovss:B vdd:B vss:B
XI0 iovss / tie_outer
XI1 iovdd net1 / well_tie
XR0 vss sub! / ptap1 r=20 A=24.01p Perim=19.6u w=4.9u l=4.9u
XR1 iovss sub! / ptap1 r=30 A=24.01p Perim=19.6u w=4.9u l=4.9u
.ENDS
