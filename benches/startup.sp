startup: notad2 from a 10 us ramp of VDDA, every node at 0 V, clock running
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.include $ROOT/netlist/notad2.spice
.param tclk = 195.3125n
.param tramp = 10u
.param tstop = 15u
.param vrefcm = 1.65
* VDDA ramps from 0 to vdd in 10 us; everything else follows as a share of it (B sources as
* bench stimulus only, outside the IP)
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
brefp refp_s 0 v = {(vrefcm + 0.5)/vdd} * v(vdda)
brefn refn_s 0 v = {(vrefcm - 0.5)/vdd} * v(vdda)
rrefp refp_s refp 10
rrefn refn_s refn 10
crefp refp 0 100p
crefn refn 0 100p
binp inp_s 0 v = {vrefcm/vdd} * v(vdda)
binn inn_s 0 v = {vrefcm/vdd} * v(vdda)
rinp inp_s inp 100
rinn inn_s inn 100
* IBIAS: 10 uA at full supply, in proportion to VDDA on the ramp, 10 Meg beside it
bibias vdda ibias i = 10u * v(vdda) / {vdd}
ribias vdda ibias 10Meg
* CLK runs from the start at the ramping VDDA (0..VDDA through 50 ohm, 1 ns edges)
vclk0 clk_u 0 pulse(0 1 10n 1n 1n {tclk/2 - 1n} {tclk})
bclk clk_s 0 v = v(clk_u) * v(vdda)
rclk clk_s clk 50
xdut vdda 0 vddd inp inn refp refn ibias clk bs notad2
xload bsbuf bs vddd 0 sg13g2_buf_1
* integration as in mod_dc: trapezoidal with the step held to 1 ns. The run ends 2.5 us past the
* 12.5 us limit, the time that benches/startup.py asks the loop to stay settled.
.options method=trap reltol=1e-4 klu
.tran 0.2n {tstop} 0 1n uic
.control
set num_threads=1
save v(bs) v(clk) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcmo) v(vdda)
run
wrdata startup_w.txt v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(bs) v(clk) v(vdda)
quit
.endc
.end
