* model integ, steps: integ1 and its integ2 load over the record of the fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/decks/integ_bench.spice
.control
set num_threads=1
* 31 cycles (10 to settle, 20 of steps with p2 held 1 us in ten of them, 1 to sample the last)
tran 0.1n 16.1375u 0 1n
let v1 = v(v1p) - v(v1n)
let cm1 = (v(v1p) + v(v1n))/2 - v(vcmo)
wrdata integ.dat v1 cm1 v(p1) v(p2)
.endc
.end
