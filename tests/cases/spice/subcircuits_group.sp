* io_top in group form, mult on every .subckt line and a diode subcircuit with an m

.subckt ant_group 1 2 l=780n w=780n m=1
D1 1 2 dparea area={m*((l*w)/1p)}
.ends ant_group

.subckt io_leaf a y vdd vss mult=1
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={mult}
Xp y a vdd vdd sg13_lv_pmos
+ w=2u l=0.13u ng=1 m={2*mult}
Xt vss y ptap1 r={169.45m/mult}
.ends io_leaf

.subckt io_unrelated a y vdd vss mult=1
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={mult}
.ends io_unrelated

.subckt io_mid a y vdd vss mult=1
Xfirst a mid vdd vss io_leaf mult={mult}
Xsecond mid y vdd vss
+ io_leaf mult = {mult}
Xd y vdd ant_group w=0.78u l=0.78u m={mult}
.ends io_mid

.subckt io_top pad core vdd vss mult=1
Xbuffer core pad vdd vss io_mid mult={mult}
.ends io_top
