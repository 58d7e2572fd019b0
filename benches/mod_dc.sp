mod_dc: notad2 whole circuit on transistors, 320 cycles at a DC input of 0.25 of full scale
* Rows: function_tt, function, function_mismatch (mod_dc.err_pct) and power (mod_dc.power_mw).
* The bitstream is read from BS on VDDD (design-review R6), loaded by one sg13g2_stdcell input,
* and sampled at mid-cycle (CLK's falling edge, as the decimator does) by benches/mod_dc.py,
* which prints err_pct from triangular weights over the last 256 of the 320 cycles.
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.include $ROOT/netlist/notad2.spice
.param tclk = 195.3125n
.param ncyc = 320
.param uin = 0.25
.param vrefcm = 1.65
* supplies: VDDA from the corner's vdd; VDDD the 1.2 V stdcell supply of this corner
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* reference: 1.65 +- 0.5 V through 10 ohm each, with 100 pF of bench decoupling at the pins
vrefp refp_s 0 {vrefcm + 0.5}
vrefn refn_s 0 {vrefcm - 0.5}
rrefp refp_s refp 10
rrefn refn_s refn 10
crefp refp 0 100p
crefn refn 0 100p
* input: 0.25 FS = 0.25 V differential around the reference's common mode, through 100 ohm each
vinp inp_s 0 {vrefcm + uin/2}
vinn inn_s 0 {vrefcm - uin/2}
rinp inp_s inp 100
rinn inn_s inn 100
* IBIAS: 10 uA from VDDA into the pin, 10 Meg beside it
ibias vdda ibias 10u
ribias vdda ibias 10Meg
* CLK: 0..VDDA, 50% duty, 1 ns edges, through 50 ohm; first rise at 10 ns
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk 50
xdut vdda 0 vddd inp inn refp refn ibias clk bs notad2
* BS load: one sg13g2_stdcell input
xload bsbuf bs vddd 0 sg13g2_buf_1
* The run starts from every node at 0 V with the supplies and sources at their values (uic): a
* DC operating point of this clocked circuit (latches, floating summing nodes and gates) is not
* defined; the first 64 cycles, which the figure discards, cover the start.
.options method=gear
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
