rc step, delay and final value
v1 in 0 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 1n 10n
meas tran t50 when v(out)=0.5 rise=1
meas tran vmax max v(out)
echo "t50 = $&t50"
echo "vmax = $&vmax"
quit
.endc
.end
