rc step with a femtosecond step over a millisecond
v1 in 0 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 1f 1m 0 1f
meas tran vmax max v(out)
echo "vmax = $&vmax"
quit
.endc
.end
