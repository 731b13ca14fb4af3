* ssn value check: four explicit sg13g2_IOPadOut30mA in PGA2, typ, written apart from ssn.sp.j2
* The SSN study at this point must agree with the falling-edge measures below within 5%.
* aspen_bounce/studies/ssn/checks.py pastes the pad subcircuits at the subcircuits line and compares the
* .param values with config/ssn.toml before it runs.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.param lpkg=2n cpkg=2p rpkg=2m cboard=10p cdec=30n rdec=0.3
.param tlow=1n tgap=80n tramp=0.125n

* subcircuits

* board: core 1.2 V, pad 3.3 V, ground is node 0
vcore board_core 0 1.2
vpad board_pad 0 3.3

* one PGA2 connection for each die rail
rpad   die_pad   pad_l   {rpkg}
lpad   pad_l     board_pad {lpkg}
cpad   die_pad   0       {cpkg}
rgnd   die_gnd   gnd_l   {rpkg}
lgnd   gnd_l     0       {lpkg}
cgnd   die_gnd   0       {cpkg}
rcore  die_core  core_l  {rpkg}
lcore  core_l    board_core {lpkg}
ccore  die_core  0       {cpkg}
rcgnd  die_cgnd  cgnd_l  {rpkg}
lcgnd  cgnd_l    0       {lpkg}
ccgnd  die_cgnd  0       {cpkg}

* decoupling between die core and die core ground
rdec die_core dec {rdec}
cdec dec die_cgnd {cdec}

* the core driver of c2p sits on the die core rails
vstep step 0 pwl(0 0 {tlow} 0 {tlow+tramp} 1 {tlow+tgap} 1 {tlow+tgap+tramp} 0)
bin in 0 v = v(die_cgnd) + v(step) * (v(die_core) - v(die_cgnd))

* four pads, ports c2p iovdd iovss pad vdd vss, each with its own PGA2 path and 10 pF
x1 in die_pad die_gnd out1 die_core die_cgnd sg13g2_IOPadOut30mA
x2 in die_pad die_gnd out2 die_core die_cgnd sg13g2_IOPadOut30mA
x3 in die_pad die_gnd out3 die_core die_cgnd sg13g2_IOPadOut30mA
x4 in die_pad die_gnd out4 die_core die_cgnd sg13g2_IOPadOut30mA
rs1 out1 s1 {rpkg}
ls1 s1 far1 {lpkg}
cs1 out1 0 {cpkg}
cl1 far1 0 {cboard}
rs2 out2 s2 {rpkg}
ls2 s2 far2 {lpkg}
cs2 out2 0 {cpkg}
cl2 far2 0 {cboard}
rs3 out3 s3 {rpkg}
ls3 s3 far3 {lpkg}
cs3 out3 0 {cpkg}
cl3 far3 0 {cboard}
rs4 out4 s4 {rpkg}
ls4 s4 far4 {lpkg}
cs4 out4 0 {cpkg}
cl4 far4 0 {cboard}

.control
set num_threads=1
tran 10p 161n 0 5p

* the falling c2p edge crosses its 50% point at tlow + tgap + tramp/2 = 81.0625 ns
let back = i(lgnd) + i(lcgnd)
meas tran bounce max v(die_gnd) from=81.0625n to=161n
meas tran bounce_at max_at v(die_gnd) from=81.0625n to=161n
meas tran current max back from=81.0625n to=161n
meas tran current_at max_at back from=81.0625n to=161n
* T is the 10% to 50% rise of the current over 0.4, as a straight ramp from zero to the peak takes at the
* slope of its leading edge
let high_level = 0.5 * current
let low_level = 0.1 * current
meas tran high_at when back=$&high_level rise=1 from=81.0625n
meas tran low_at when back=$&low_level rise=last from=81.0625n to=$&high_at
let rise_time = (high_at - low_at) / 0.4
let bounce_after = bounce_at - 81.0625e-9
echo "bounce = $&bounce"
echo "bounce_after = $&bounce_after"
echo "current = $&current"
echo "rise_time = $&rise_time"
quit
.endc
.end
