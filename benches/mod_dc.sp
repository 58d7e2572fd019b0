mod_dc: notad2 whole circuit, 320 cycles at a DC input of 0.25 of full scale
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.include $ROOT/netlist/notad2.spice
.param tclk = 195.3125n
.param ncyc = 320
.param uin = 0.25
.param vrefcm = 1.65
.param tramp = 1u
* Power-up: VDDA and VDDD ramp from 0 in the first microsecond, and every pin follows VDDA in
* proportion (design-review R5), so the run starts from every node at 0 V (uic) and reaches the
* corner's levels at 1 us; the first 64 cycles, which the figure discards, cover the start.
* B sources are bench stimulus outside the IP.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
* reference: 1.65 +- 0.5 V through 10 ohm each, with 100 pF of bench decoupling at the pins
brefp refp_s 0 v = {(vrefcm + 0.5)/vdd} * v(vdda)
brefn refn_s 0 v = {(vrefcm - 0.5)/vdd} * v(vdda)
rrefp refp_s refp 10
rrefn refn_s refn 10
crefp refp 0 100p
crefn refn 0 100p
* input: 0.25 FS = 0.25 V differential around the reference's common mode, through 100 ohm each
binp inp_s 0 v = {(vrefcm + uin/2)/vdd} * v(vdda)
binn inn_s 0 v = {(vrefcm - uin/2)/vdd} * v(vdda)
rinp inp_s inp 100
rinn inn_s inn 100
* IBIAS: 10 uA from VDDA into the pin (in proportion on the ramp), 10 Meg beside it
bibias vdda ibias i = 10u * v(vdda) / {vdd}
ribias vdda ibias 10Meg
* CLK: 0..VDDA, 50% duty, 1 ns edges, through 50 ohm; first rise at 10 ns
vclk0 clk_u 0 pulse(0 1 10n 1n 1n {tclk/2 - 1n} {tclk})
bclk clk_s 0 v = v(clk_u) * v(vdda)
rclk clk_s clk 50
xdut vdda 0 vddd inp inn refp refn ibias clk bs notad2
* BS load: one sg13g2_stdcell input
xload bsbuf bs vddd 0 sg13g2_buf_1
* A DC operating point of this clocked circuit (latches, floating summing nodes and gates) is not
* defined, hence the power-up from 0 V (uic). reltol = 1e-4 with ngspice's default trtol: at
* reltol = 1e-3, or with trtol = 20, runs stop with 'timestep too small' at a clock edge
* (doc/design-notes.md, 5). Trapezoidal integration with KLU takes about 35 % less time than gear.
* Its step is held to 1 ns, the time constant of the reference's 10 ohm and 100 pF, because
* trapezoidal integration does not damp a faster pole: with a 2 ns step it stopped at refp at
* ss_cold on the extracted integ1 (doc/design-notes.md, Run time).
.options method=trap reltol=1e-4 klu
.tran 0.2n {10n + ncyc*tclk} 0 1n uic
* mean power from VDDA over the last 256 cycles (IBIAS comes from VDDA here, so it is counted)
.meas tran ivdda_avg avg i(vdda) from={10n + 64*tclk} to={10n + ncyc*tclk}
.meas tran power_mw param='-ivdda_avg*vdd*1e3'
.control
set num_threads=1
save v(bs) v(clk) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.p1) v(xdut.p2) i(vdda)
run
wrdata mod_dc_bs.txt v(bs) v(clk)
quit
.endc
.end
