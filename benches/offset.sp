offset: input-referred offset of the first integrator, zero input, alternating bits
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.param tclk = 195.3125n
.param vrefcm = 1.65
.param a1 = {1/6}
.param tramp = 1u
* Power-up as in mod_dc: VDDA ramps from 0 in 1 us and every pin follows it in proportion (B
* sources are bench stimulus outside the IP); every node starts at 0 V (uic).
vdda vdda 0 pwl(0 0 {tramp} {vdd})
brefp refp_s 0 v = {(vrefcm + 0.5)/vdd} * v(vdda)
brefn refn_s 0 v = {(vrefcm - 0.5)/vdd} * v(vdda)
rrefp refp_s refp 10
rrefn refn_s refn 10
crefp refp 0 100p
crefn refn 0 100p
* zero differential input at the reference's common mode, through 100 ohm each
bin in_s 0 v = {vrefcm/vdd} * v(vdda)
rinp in_s inp 100
rinn in_s inn 100
bibias vdda ibias i = 10u * v(vdda) / {vdd}
ribias vdda ibias 10Meg
vclk0 clk_u 0 pulse(0 1 10n 1n 1n {tclk/2 - 1n} {tclk})
bclk clk_s 0 v = v(clk_u) * v(vdda)
rclk clk_s clk 50
* bits: q changes during p1 (as the comparator's latch does), alternating every cycle
vq0 q_u 0 pulse(0 1 {10n + 20n} 1n 1n {tclk - 1n} {2*tclk})
bq q 0 v = v(q_u) * v(vdda)
bqb qb 0 v = (1 - v(q_u)) * v(vdda)
xbias ibias ib1 ib2 vcmi vcmo vdda 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
xdac q qb p2d rp rpb rn rnb vdda 0 daclogic
xi1 inp inn refp refn v1p v1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v1p v1n s1p s1n cm1 p1 p1b integ1
xi2 v1p v1n refp refn v2p v2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v2p v2n s2p s2n cm2 l2sp l2sn l2dp l2dn p1 p1b integ2
* integration as in mod_dc: trapezoidal with the step held to 1 ns
.options method=trap reltol=1e-4 klu
.tran 0.2n {10n + 49*tclk} 0 1n uic
* v1 late in p1 of cycles 16 and 48
* The bits alternate, so the reference terms cancel over two cycles and v1 drifts by a1*vos a
* cycle. The first 16 cycles let the supply, the bias and the common modes settle.
.meas tran v1p_16 find v(v1p) at={10n + 16*tclk + 0.45*tclk}
.meas tran v1n_16 find v(v1n) at={10n + 16*tclk + 0.45*tclk}
.meas tran v1p_48 find v(v1p) at={10n + 48*tclk + 0.45*tclk}
.meas tran v1n_48 find v(v1n) at={10n + 48*tclk + 0.45*tclk}
.meas tran vos_mv param='((v1p_48 - v1n_48) - (v1p_16 - v1n_16)) / (a1 * 32) * 1e3'
.control
set num_threads=1
save v(v1p) v(v1n)
run
quit
.endc
.end
