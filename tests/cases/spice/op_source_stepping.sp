steep behavioural load: Newton and both gmin steppings fail, source stepping completes
.option noopiter itl1=1
v1 in 0 dc 10
r1 in a 1
b1 a 0 i=1e-20*(exp(v(a)/0.005)-1)
r2 a 0 1e6
.control
set num_threads=1
tran 10p 1n
meas tran va find v(a) at=0.5n
quit
.endc
.end
