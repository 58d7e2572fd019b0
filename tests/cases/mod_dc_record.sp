mod_dc post-script test: CLK and BS as the mod_dc deck writes them, BS high three cycles in four
.param vdd = 3.3
.param tclk = 195.3125n
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk 50
cclk clk 0 1p
* BS changes 5 ns after each CLK rise: cycles 0, 1 and 2 of every four high
vbs bs_s 0 pulse(0 1.2 15n 1n 1n {3*tclk - 1n} {4*tclk})
rbs bs_s bs 100
cbs bs 0 1p
.tran 0.2n {10n + 320*tclk} 0 1n
.control
set num_threads=1
run
wrdata mod_dc_bs.txt v(bs) v(clk)
quit
.endc
.end
