rc step, its waves written on a 0.1 ns grid
v1 in 0 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set numdgt=10
tran 0.1n 10n
linearize
wrdata waves.dat v(in) v(out)
meas tran t50 when v(out)=0.5 rise=1
echo "t50 = $&t50"
quit
.endc
.end
