rc step with a transistor card of an unknown model
v1 in 0 pulse(0 1 0 1n 1n 10u 20u)
q1 in out nokit_q nokit_model
c1 out 0 1p
.control
set num_threads=1
tran 1n 10n
meas tran vmax max v(out)
echo "vmax = $&vmax"
quit
.endc
.end
