* core gate check: sg13g2_IOPadIn at typ, pad slew 0.36 ns (10-90%), p2c into the kit's sg13g2_buf_1,
* written apart from qa_receiver.sp.j2. tests/test_qa_gate.py pastes the pad's and the gate's subcircuits
* at the subcircuits line and compares the four figures with the core gate row's deck.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.param tedge=0.45n tup=0.5n tdown=8n

* subcircuits

vcore core 0 1.2
vcgnd cgnd 0 0
vio io 0 3.3
viognd iognd 0 0

* 0.36 ns from 10% to 90% is 0.45 ns from rail to rail
vin padnode 0 pwl(0 0 {tup} 0 {tup+tedge} 3.3 {tdown} 3.3 {tdown+tedge} 0)
xpad io iognd rx padnode core cgnd sg13g2_IOPadIn
xbuf bufout rx core cgnd sg13g2_buf_1

.control
set num_threads=1
tran 5p 16n
meas tran pad_up when v(padnode)=1.65 rise=1
meas tran rx_up when v(rx)=0.6 rise=1
meas tran rx_up_low when v(rx)=0.12 rise=1
meas tran rx_up_high when v(rx)=1.08 rise=1
meas tran pad_down when v(padnode)=1.65 fall=1
meas tran rx_down when v(rx)=0.6 fall=1
meas tran rx_down_high when v(rx)=1.08 fall=1
meas tran rx_down_low when v(rx)=0.12 fall=1
let rise_delay = rx_up - pad_up
let rise_slew = rx_up_high - rx_up_low
let fall_delay = rx_down - pad_down
let fall_slew = rx_down_low - rx_down_high
echo "rise_delay = $&rise_delay"
echo "rise_slew = $&rise_slew"
echo "fall_delay = $&fall_delay"
echo "fall_slew = $&fall_slew"
quit
.endc
.end
