model clkgen: the eight phases over two cycles, 0.5 pF of switch gates on each output
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdda 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clks clk 50
x1 clk p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
cl1 p1 0 0.5p
cl2 p1b 0 0.5p
cl3 p1d 0 0.5p
cl4 p1db 0 0.5p
cl5 p2 0 0.5p
cl6 p2b 0 0.5p
cl7 p2d 0 0.5p
cl8 p2db 0 0.5p
.options method=gear reltol=1e-4
.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
.control
set num_threads=1
* cycles 3 and 4 (from 395.3125 ns, CLK rising at 10.5 ns into each cycle)
tran 20p 800n
wrdata clkgen.dat v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
.endc
.end
