* budget power: notad2 whole circuit for the mean supply power, as mod_dc but 40 cycles
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ2.spice
.include $ROOT/netlist/notad2.spice
.param tclk = 195.3125n
.param ncyc = 40
.param uin = 0.25
.param vrefcm = 1.65
.param tramp = 1u

* SUPPLIES AND POWER-UP
* Every pin follows VDDA on the 1 us ramp, and the run starts from every node at 0 V (uic), as in
* mod_dc, because the clocked circuit has no DC operating point.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})

* REFERENCE
brefp refp_s 0 v = {(vrefcm + 0.5)/vdd} * v(vdda)
brefn refn_s 0 v = {(vrefcm - 0.5)/vdd} * v(vdda)
rrefp refp_s refp 10
rrefn refn_s refn 10
crefp refp 0 100p
crefn refn 0 100p

* INPUT, 0.25 FS
binp inp_s 0 v = {(vrefcm + uin/2)/vdd} * v(vdda)
binn inn_s 0 v = {(vrefcm - uin/2)/vdd} * v(vdda)
rinp inp_s inp 100
rinn inn_s inn 100

* IBIAS, drawn from VDDA so that it is counted
bibias vdda ibias i = 10u * v(vdda) / {vdd}
ribias vdda ibias 10Meg

* CLK, first rise at 10 ns
vclk0 clk_u 0 pulse(0 1 10n 1n 1n {tclk/2 - 1n} {tclk})
bclk clk_s 0 v = v(clk_u) * v(vdda)
rclk clk_s clk 50

xdut vdda 0 vddd inp inn refp refn ibias clk bs notad2
xload bsbuf bs vddd 0 sg13g2_buf_1

* The step is held to 1 ns because trapezoidal integration does not damp the reference's 10 ohm
* and 100 pF pole at a longer step.
.options method=trap reltol=1e-4 klu
.tran 0.2n {10n + ncyc*tclk} 0 1n uic
.control
set num_threads=1
save i(vdda) v(clk)
run
wrdata budget_power.txt i(vdda) v(clk)
quit
.endc
.end
