* sg13g2_IOPadOut30mA under supply bounce, c2p referenced to die, 0.5 V
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/sg13g2_io.sp
.temp 25

* bounce node, plateau from 3 ns to 9 ns
Vb b 0 PULSE(0 0.5 2n 1n 1n 6n 100n)

* die rails stacked on the bounce node
Vvss vss b 0
Vvdd vdd b 1.2
Viovss iovss b 0
Viovdd iovdd b 3.3

* core input, 50% at 5.625 ns
Vc2p c2p b PWL(0 1.2 5n 1.2 6.25n 0 14n 0)

Xdut c2p iovdd iovss pad vdd vss sg13g2_IOPadOut30mA
Cload pad 0 10p

.tran 2p 12n

.control
set num_threads=1
run
let c2p_die = v(c2p) - v(vss)
let pad_die = v(pad) - v(iovss)
* c2p 50% between die rails, and against board ground
meas tran t_c2p_die when c2p_die=0.6 fall=1 td=4.5n
meas tran t_c2p_board when v(c2p)=0.6 fall=1 td=4.5n
meas tran t_pad when pad_die=1.65 fall=1 td=4.5n
meas tran pad_min_pre min pad_die from=0.5n to=4.9n
meas tran pad_min_all min pad_die from=0.5n to=12n
meas tran pad_max_all max pad_die from=0.5n to=12n
meas tran c2p_die_min_pre min c2p_die from=0.5n to=4.9n
quit
.endc
.end
