* damping value check: two explicit damped sg13g2_IOPadOut30mA in PGA2, typ, rd = 20 Ohm, written apart
* from ssn.sp.j2 and from the converter's damped variant
* The damping study at this point must agree with the bounce and both board delays below within 5%.
* aspen_bounce/studies/damping/checks.py sets size, pastes the group netlist's subcircuits at the
* subcircuits line and compares the .param values with config/ssn.toml before it runs.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.param lpkg=2n cpkg=2p rpkg=2m cboard=10p cdec=30n rdec=0.3
.param tlow=1n tgap=80n tramp=0.125n
.param rd=20 count=2
.param size=1

* subcircuits

* Out30mA with rd between each output device's source and its rail. The output devices, the gate
* drive and the clamps' taps and gate antennas are size times the pad's, as the converter scales
* the whole clamp block. The pad diodes and the pad's own taps stay as they are.
.subckt damped_pad c2p iovdd iovss pad vdd vss
xdrive c2p iovdd ngate pgate vdd vss sub sg13g2_GateLevelUpInv mult={size}

* output devices
xpmos pad pgate psource iovdd sg13_hv_pmos w=199.8u l=600.0n ng=30 m={size}
rpsource iovdd psource {rd}
xnmos pad ngate nsource sub sg13_hv_nmos w=66.000u l=600.0n ng=15 m={size}
rnsource nsource iovss {rd}

* clamp taps and gate antennas
xptap iovss sub ptap1 r={9.826/size}
xpantenna pgate iovdd dpantenna_group w=780.00n l=780.00n m={size}
xntap iovss sub ptap1 r={11.438/size}
xnantenna sub ngate dantenna_tt0 w=780.00n l=780.00n m={size}

* pad diodes and taps
xdcn iovss pad iovdd sub sg13g2_DCNDiode
xdcp pad iovdd iovss sub sg13g2_DCPDiode
xvsstap vss sub ptap1 r=24.125
xiovsstap iovss sub ptap1 r=214.165m
.ends damped_pad

* board: core 1.2 V, pad 3.3 V, ground is node 0
vcore board_vdd 0 1.2
vpad board_iovdd 0 3.3

* one PGA2 connection for each die rail
riovdd die_iovdd iovdd_l {rpkg}
liovdd iovdd_l board_iovdd {lpkg}
ciovdd die_iovdd 0 {cpkg}
riovss die_iovss iovss_l {rpkg}
liovss iovss_l 0 {lpkg}
ciovss die_iovss 0 {cpkg}
rvdd die_vdd vdd_l {rpkg}
lvdd vdd_l board_vdd {lpkg}
cvdd die_vdd 0 {cpkg}
rvss die_vss vss_l {rpkg}
lvss vss_l 0 {lpkg}
cvss die_vss 0 {cpkg}

* core decoupling
rdec die_vdd dec {rdec}
cdec dec die_vss {cdec}

* c2p from a core driver on the die core rails
vstep step 0 pwl(0 0 {tlow} 0 {tlow+tramp} 1 {tlow+tgap} 1 {tlow+tgap+tramp} 0)
bin in 0 v = v(die_vss) + v(step) * (v(die_vdd) - v(die_vss))

* two pads, each with its own PGA2 signal path and 10 pF
x1 in die_iovdd die_iovss out1 die_vdd die_vss damped_pad
x2 in die_iovdd die_iovss out2 die_vdd die_vss damped_pad
rs1 out1 s1 {rpkg}
ls1 s1 far1 {lpkg}
cs1 out1 0 {cpkg}
cl1 far1 0 {cboard}
rs2 out2 s2 {rpkg}
ls2 s2 far2 {lpkg}
cs2 out2 0 {cpkg}
cl2 far2 0 {cboard}

.control
set num_threads=1
tran 10p 161n 0 5p

* c2p crosses its 50% point at tlow + tramp/2 = 1.0625 ns rising and at tlow + tgap + tramp/2 =
* 81.0625 ns falling; the board node's threshold is vddio/2 = 1.65 V
meas tran bounce max v(die_iovss) from=81.0625n to=161n
meas tran rise_at when v(far1)=1.65 rise=1 from=1.0625n to=81.0625n
meas tran fall_at when v(far1)=1.65 fall=1 from=81.0625n to=161n
let delay_rise = rise_at - 1.0625e-9
let delay_fall = fall_at - 81.0625e-9
echo "bounce = $&bounce"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
quit
.endc
.end
