* quiet-driver value check: sg13g2_IOPadOut30mA held on in PGA1 at 2 ns, typ, written apart from quiet.sp.j2
* The pulse here is a unit triangle scaled by a DC source in a B source on each io rail, and the
* sweep of its height runs in this deck's own loop. The threshold on the low side must lie within
* 10 mV of the bench's bisection, and the lowest level at the receiver's pad with iovdd pulsed to
* 0 V within 10 mV of the bench's. aspen_bounce/studies/quiet/check.py pastes the pad subcircuits at the
* subcircuits line and compares the .param values with the bench's settings before it runs.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.param vdd=1.2 vddio=3.3
.param lpkg=5n cpkg=5p rpkg=2m cboard=10p cp2c=24f
.param tbase=2n tstart=1n tstop=15n

* subcircuits

* unit triangle of base tbase, scaled by vlow on iovss and by vhigh downward from vddio on iovdd
vshape shape 0 pwl(0 0 {tstart} 0 {tstart+tbase/2} 1 {tstart+tbase} 0)
vlow low 0 0
vhigh high 0 0
bgnd ground 0 v = v(low) * v(shape)
bsup supply 0 v = {vddio} - v(high) * v(shape)

* driver on ideal core rails; c2p is 0 V to hold the pad low and vdd to hold it high
vcore core 0 {vdd}
vcore_gnd core_gnd 0 0
vc2p data 0 0
xdrv data supply ground out core core_gnd sg13g2_IOPadOut30mA
rs out s {rpkg}
ls s far {lpkg}
cs out 0 {cpkg}
cl far 0 {cboard}

* receiver with its own ideal rails and its own path from the board
vrx_core rx_core 0 {vdd}
vrx_pad rx_pad 0 {vddio}
rr far r {rpkg}
lr r in {lpkg}
cr in 0 {cpkg}
xrx rx_pad 0 p2c in rx_core 0 sg13g2_IOPadIn
cp p2c 0 {cp2c}

.control
set num_threads=1

* The control lines can't read .param values, so they write vdd, vdd/2 and vddio out as 1.2, 0.6
* and 3.3, the times as 1n and 15n and the step as 5p, the bench's bound at this width

* low side: 100 mV steps up to the first flip of p2c past 0.6 V, then 5 mV steps over the last
* 100 mV. One run takes about 1.3 s, and a plain 5 mV sweep from 0 V would take some 230 of them.
let coarse = 0
let flipped = 0
while flipped eq 0
  let coarse = coarse + 1
  if coarse gt 33
    echo "no flip up to 3.3 V"
    quit
  end
  alter vlow dc = coarse * 0.1
  tran 5p 15n
  meas tran top max v(p2c) from=1n to=15n
  if top gt 0.6
    let flipped = 1
  end
  destroy all
end
let fine = 0
let flipped = 0
while flipped eq 0
  let fine = fine + 1
  if fine gt 20
    echo "no flip in the last 100 mV"
    quit
  end
  let low_first = (coarse - 1) * 0.1 + fine * 0.005
  alter vlow dc = low_first
  tran 5p 15n
  meas tran top max v(p2c) from=1n to=15n
  if top gt 0.6
    let flipped = 1
  end
  destroy all
end
echo "low_first = $&low_first"

* high side at full swing: c2p high, iovdd pulsed down to 0 V
alter vlow dc = 0
alter vhigh dc = 3.3
alter vc2p dc = 1.2
tran 5p 15n
meas tran pad_rest find v(out) at=1n
meas tran high_node min v(in) from=1n to=15n
echo "high_pad_rest = $&pad_rest"
echo "high_node = $&high_node"
quit
.endc
.end
