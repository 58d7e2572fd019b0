offset: input-referred offset of the first integrator, zero input, alternating bits, 48 cycles
* Row: offset (offset.vos_mv), reported only, ten fixed mismatch seeds at tt.
* integ1 with clkgen, bias and daclogic, loaded by integ2. The bits q, qb come from the bench
* and alternate each cycle, so the reference terms cancel over every two cycles and v1 drifts
* by 2*a1*vos per two cycles: vos = (v1(48) - v1(16)) / (a1 * 32), a1 = CS1/CI1 = 1/6.
* The run starts from every node at 0 V (uic); the first 16 cycles let the bias and the common
* modes settle.
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.param tclk = 195.3125n
.param vrefcm = 1.65
.param a1 = {1/6}
vdda vdda 0 {vdd}
vrefp refp_s 0 {vrefcm + 0.5}
vrefn refn_s 0 {vrefcm - 0.5}
rrefp refp_s refp 10
rrefn refn_s refn 10
crefp refp 0 100p
crefn refn 0 100p
* zero differential input at the reference's common mode, through 100 ohm each
vin in_s 0 {vrefcm}
rinp in_s inp 100
rinn in_s inn 100
ibias vdda ibias 10u
ribias vdda ibias 10Meg
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk 50
* bits: q changes during p1 (as the comparator's latch does), alternating every cycle
vq q 0 pulse(0 {vdd} {10n + 20n} 1n 1n {tclk - 1n} {2*tclk})
vqb qb 0 pulse({vdd} 0 {10n + 20n} 1n 1n {tclk - 1n} {2*tclk})
xbias ibias ib1 ib2 vcmi vcmo vdda 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
xdac q qb p2d rp rpb rn rnb vdda 0 daclogic
xi1 inp inn refp refn v1p v1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0 integ1
xi2 v1p v1n refp refn v2p v2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0 integ2
.options method=gear reltol=1e-4
.tran 0.2n {10n + 49*tclk} 0 1n uic
* v1 late in p1 (integ1 holding) of cycles 16 and 48
.meas tran v1_16 find v(v1p,v1n) at={10n + 16*tclk + 0.45*tclk}
.meas tran v1_48 find v(v1p,v1n) at={10n + 48*tclk + 0.45*tclk}
.meas tran vos_mv param='(v1_48 - v1_16) / (a1 * 32) * 1e3'
.control
set num_threads=1
save v(v1p) v(v1n)
run
quit
.endc
.end
