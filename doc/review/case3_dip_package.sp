* sg13g2_IOPadOut30mA, DIP package on every supply and the signal path (bench P)
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/sg13g2_io.sp
.temp 25
.param rpkg=4m lpkg=7n cpkg=5p

* board supplies
Vbvdd bvdd 0 1.2
Vbvss bvss 0 0
Vbiovdd biovdd 0 3.3
Vbiovss biovss 0 0

* supply package connections, die node to board
Rvdd vdd vdd_l {rpkg}
Lvdd vdd_l bvdd {lpkg}
Cvdd vdd 0 {cpkg}
Rvss vss vss_l {rpkg}
Lvss vss_l bvss {lpkg}
Cvss vss 0 {cpkg}
Riovdd iovdd iovdd_l {rpkg}
Liovdd iovdd_l biovdd {lpkg}
Ciovdd iovdd 0 {cpkg}
Riovss iovss iovss_l {rpkg}
Liovss iovss_l biovss {lpkg}
Ciovss iovss 0 {cpkg}

* signal path and board load
Rpad pad pad_l {rpkg}
Lpad pad_l board {lpkg}
Cpad pad 0 {cpkg}
Cload board 0 10p

* core input stacked on die vss, 0.1 ns 10-90% (0.125 ns full ramp)
Vc2p c2p vss PWL(0 0 5n 0 5.125n 1.2 35n 1.2 35.125n 0 65n 0)

Xdut c2p iovdd iovss pad vdd vss sg13g2_IOPadOut30mA

.tran 2p 65n

.control
set num_threads=1
run
* current leaving the die on iovss
let ground_current = i(liovss)
* current into the die on iovdd
let supply_current = -i(liovdd)

let c2p_over = (v(c2p) - v(vss)) - 0.5 * (v(vdd) - v(vss))
let pad_die = v(pad) - v(iovss)
let vddio_die = v(iovdd) - v(iovss)
meas tran c2p_rise when c2p_over=0 rise=1
meas tran c2p_fall when c2p_over=0 fall=1
meas tran c2p_src_rise when v(c2p)=0.6 rise=1
meas tran c2p_src_fall when v(c2p)=0.6 fall=1
meas tran pad_rise when pad_die=1.65 rise=1
meas tran pad_fall when pad_die=1.65 fall=1
meas tran board_rise when v(board)=1.65 rise=1
meas tran board_fall when v(board)=1.65 fall=1

* rail excursions, rising half then falling half
meas tran iovss_max_r max v(iovss) from=4n to=35n
meas tran iovss_min_r min v(iovss) from=4n to=35n
meas tran iovss_max_f max v(iovss) from=34n to=65n
meas tran iovss_min_f min v(iovss) from=34n to=65n
meas tran iovdd_max_r max v(iovdd) from=4n to=35n
meas tran iovdd_min_r min v(iovdd) from=4n to=35n
meas tran iovdd_max_f max v(iovdd) from=34n to=65n
meas tran iovdd_min_f min v(iovdd) from=34n to=65n
meas tran vss_max max v(vss) from=4n to=65n
meas tran vss_min min v(vss) from=4n to=65n
meas tran vdd_max max v(vdd) from=4n to=65n
meas tran vdd_min min v(vdd) from=4n to=65n
meas tran vddio_die_min min vddio_die from=4n to=65n
meas tran ground_max_r max ground_current from=4n to=35n
meas tran ground_min_r min ground_current from=4n to=35n
meas tran ground_max_f max ground_current from=34n to=65n
meas tran ground_min_f min ground_current from=34n to=65n
meas tran supply_max_r max supply_current from=4n to=35n
meas tran supply_min_r min supply_current from=4n to=35n
meas tran supply_max_f max supply_current from=34n to=65n
meas tran supply_min_f min supply_current from=34n to=65n
meas tran pad_end_r find pad_die at=34n
meas tran pad_end_f find pad_die at=64.9n

quit
.endc
.end
