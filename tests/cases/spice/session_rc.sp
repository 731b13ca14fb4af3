rc session: the source rests at 0 V and each step ramps it to its own level
v1 in 0 pwl(0 0 1n 0)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
.endc
.end
