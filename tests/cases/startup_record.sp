startup post-script test: the common modes reach VDDA/2 as VDDA ramps up, then BS toggles
.param vdd = 3.3
.param tclk = 195.3125n
vdda vdda 0 pwl(0 0 10u {vdd})
vclk0 clk_u 0 pulse(0 1 10n 1n 1n {tclk/2 - 1n} {tclk})
bclk clk 0 v = v(clk_u) * v(vdda)
* common modes: half of VDDA scaled by time over 11 us, then half of VDDA
bcm1 cm1 0 v = v(vdda) / 2 * min(1, time / 11u)
bv1p v1p 0 v = v(cm1) + 0.1
bv1n v1n 0 v = v(cm1) - 0.1
bv2p v2p 0 v = v(cm1) + 0.2
bv2n v2n 0 v = v(cm1) - 0.2
* BS toggles every cycle from 11 us on, 5 ns after CLK rises
vbs bs 0 pulse(0 1.2 {10n + 57*tclk + 5n} 1n 1n {tclk - 1n} {2*tclk})
.tran 0.2n 20u 0 1n
.control
set num_threads=1
run
wrdata startup_w.txt v(v1p) v(v1n) v(v2p) v(v2n) v(bs) v(clk) v(vdda)
quit
.endc
.end
