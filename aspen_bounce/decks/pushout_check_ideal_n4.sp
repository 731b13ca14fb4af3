* pushout check: four sg13g2_IOPadOut30mA switching and one quiet beside them, ideal supplies, typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.param lpkg=2n cpkg=2p rpkg=2m cboard=10p
.param tlow=1n tgap=80n tramp=0.125n

* subcircuits

* signal path and board load of one pad
.subckt board_path die far
r_path die mid {rpkg}
l_path mid far {lpkg}
c_path die 0 {cpkg}
c_board far 0 {cboard}
.ends

* die rails straight from the board supplies
v_core core 0 1.2
v_io io 0 3.3
v_core_gnd core_gnd 0 0
v_io_gnd io_gnd 0 0

* c2p of the group and its inverse for the quiet pad, both driven from the die core rails
v_share share 0 pwl(0 0 {tlow} 0 {tlow+tramp} 1 {tlow+tgap} 1 {tlow+tgap+tramp} 0)
b_group c2p_group 0 v = v(core_gnd) + v(share) * (v(core) - v(core_gnd))
b_quiet c2p_quiet 0 v = v(core_gnd) + (1 - v(share)) * (v(core) - v(core_gnd))

* pads: c2p iovdd iovss pad vdd vss
x_pad1 c2p_group io io_gnd pad1 core core_gnd sg13g2_IOPadOut30mA
x_pad2 c2p_group io io_gnd pad2 core core_gnd sg13g2_IOPadOut30mA
x_pad3 c2p_group io io_gnd pad3 core core_gnd sg13g2_IOPadOut30mA
x_pad4 c2p_group io io_gnd pad4 core core_gnd sg13g2_IOPadOut30mA
x_pad5 c2p_quiet io io_gnd pad5 core core_gnd sg13g2_IOPadOut30mA

x_path1 pad1 far1 board_path
x_path2 pad2 far2 board_path
x_path3 pad3 far3 board_path
x_path4 pad4 far4 board_path
x_path5 pad5 far5 board_path

.control
set num_threads=1
tran 10p 161n 0 5p

* c2p edges at 50% of the die core swing
let group_share = (v(c2p_group) - v(core_gnd)) / (v(core) - v(core_gnd))
let quiet_share = (v(c2p_quiet) - v(core_gnd)) / (v(core) - v(core_gnd))
meas tran group_up when group_share=0.5 rise=1
meas tran group_down when group_share=0.5 fall=1
meas tran quiet_down when quiet_share=0.5 fall=1
meas tran quiet_up when quiet_share=0.5 rise=1

* board nodes at 50% of vddio, each after its own c2p edge and before the next
meas tran far1_up when v(far1)=1.65 rise=1 from=$&group_up to=$&group_down
meas tran far1_down when v(far1)=1.65 fall=1 from=$&group_down
meas tran far5_down when v(far5)=1.65 fall=1 from=$&quiet_down to=$&quiet_up
meas tran far5_up when v(far5)=1.65 rise=1 from=$&quiet_up

let switching_rise = far1_up - group_up
let switching_fall = far1_down - group_down
let quiet_rise = far5_up - quiet_up
let quiet_fall = far5_down - quiet_down
echo "switching_rise = $&switching_rise"
echo "switching_fall = $&switching_fall"
echo "quiet_rise = $&quiet_rise"
echo "quiet_fall = $&quiet_fall"
quit
.endc
.end
