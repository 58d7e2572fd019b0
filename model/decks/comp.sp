model comp: comparator offset from a slow differential ramp, one decision a cycle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdda 0 {vdd}
* strobe: p1's timing, 2 ns edges through 50 ohm
vst st0 0 pulse(0 {vdd} 16n 2n 2n 91n 195.3125n)
rst st0 st 50
* input: common mode at vdda/2, differential ramp -4 to +4 mV over 80 cycles, through integ2's
* output resistance stand-in of 1 kohm
vcm cm 0 {vdd/2}
vramp d 0 pwl(0 -4m 15.625u 4m)
ep ip0 cm d 0 0.5
en in0 cm d 0 -0.5
rip ip0 ip 1k
rin in0 in 1k
cip ip 0 50f
cin in 0 50f
x1 ip in st q qb vdda 0 comp
cq q 0 20f
cqb qb 0 20f
.options method=gear reltol=1e-4
.save v(st) v(q) v(d)
.control
set num_threads=1
tran 0.1n 15.625u 0 1n
wrdata comp.dat v(st) v(q) v(d)
.endc
.end
