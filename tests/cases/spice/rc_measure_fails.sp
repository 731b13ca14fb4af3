rc step, crossing a level the node never reaches
v1 in 0 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 1n 10n
meas tran t when v(out)=10
echo "t = $&t"
quit
.endc
.end
