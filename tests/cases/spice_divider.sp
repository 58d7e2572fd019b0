spice runner test: a divider by three, its operating point and a sweep
v1 a 0 dc 3
r1 a b 2k
r2 b 0 1k
.control
set num_threads=1
dc v1 0 3 0.5
wrdata spice_sweep.txt v(b) v(a)
quit
.endc
.end
