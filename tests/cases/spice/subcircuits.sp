* io_top with two levels below it, and one cell nothing instantiates

.SUBCKT io_leaf a y vdd vss
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xp y a vdd vdd sg13_lv_pmos
+ w=2u l=0.13u ng=1 m=1
.ENDS io_leaf

.subckt io_unrelated a y vdd vss
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt io_mid a y vdd vss
Xfirst a mid vdd vss io_leaf
Xsecond mid y vdd vss
+ IO_LEAF
Xd y vss dantenna w=0.78u l=0.78u
.ends io_mid

.subckt io_top pad core vdd vss
Xbuffer core pad vdd vss io_mid
R1 pad vss 1e6
.ends io_top
