spice runner test: an element with no model, which ngspice refuses
v1 a 0 dc 3
r1 a b 2k
q9 b c
.control
set num_threads=1
op
quit
.endc
.end
