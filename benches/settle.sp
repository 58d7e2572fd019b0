* settle: first-integrator settling error (figure err_pct), notad2.
* Two identical copies side by side, each integ1 loaded by integ2, with its own clkgen, daclogic, bias
* cell, bench IBIAS, references and input sources: copy a is clocked throughout, copy b holds CLK low
* (p2, p2d and rp high) for 2 us in the measured cycle for the final value. Input u = 0 (both
* inputs at VDDA/2 through 100 ohm). The bench bit q (0/VDDA, 1 ns edges, changing 10 ns into p1)
* alternates 1, 0 from cycle 0, so through daclogic the DAC alternates rp, rn and v1 = v1p - v1n
* alternates between -1/6 V and 0; cycle 10 has q = 1: a full reference step (1.0 V differential on
* CS1) moving v1 from 0 to -1/6 V.
* err_pct = 100*|v1a(t2a + 85 ns) - v1b(t2b + 2 us)| / |v1b(t2b + 2 us) - v1b(t2b - 1.5 ns)|, t2a, t2b the
* mid-rise of p2 in cycle 10 of each copy.
* CLK: 0/VDDA, 50% duty, T = 195.3125 ns, 1 ns edges, through 50 ohm, into clkgen.
* Floating nodes (summing nodes, vcmfb, shorted CD2 plates) start from .ic values.
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
vdd vdda 0 {vdd}
* ---- copy _a (clocked) ----
iib_a vdda ibias_a 10u
rib_a vdda ibias_a 10meg
xb_a ibias_a ib1_a ib2_a vcmi_a vcmo_a vdda 0 bias
vrefp_a refp0_a 0 {vdd/2+0.5}
rrefp_a refp0_a refp_a 10
crefp_a refp_a 0 100p
vrefn_a refn0_a 0 {vdd/2-0.5}
rrefn_a refn0_a refn_a 10
crefn_a refn_a 0 100p
vip_a ip0_a 0 {vdd/2}
rip_a ip0_a ip_a 100
vin_a in0_a 0 {vdd/2}
rin_a in0_a in_a 100
vclk_a clk0_a 0 pwl(0.0000n {vdd} 97.1562n {vdd} 98.1562n 0 194.8125n 0 195.8125n {vdd} 
+ 292.4688n {vdd} 293.4688n 0 390.1250n 0 391.1250n {vdd} 487.7812n {vdd} 488.7812n 0 
+ 585.4375n 0 586.4375n {vdd} 683.0938n {vdd} 684.0938n 0 780.7500n 0 781.7500n {vdd} 
+ 878.4062n {vdd} 879.4062n 0 976.0625n 0 977.0625n {vdd} 1073.7188n {vdd} 1074.7188n 0 
+ 1171.3750n 0 1172.3750n {vdd} 1269.0312n {vdd} 1270.0312n 0 1366.6875n 0 1367.6875n {vdd} 
+ 1464.3438n {vdd} 1465.3438n 0 1562.0000n 0 1563.0000n {vdd} 1659.6562n {vdd} 1660.6562n 0 
+ 1757.3125n 0 1758.3125n {vdd} 1854.9688n {vdd} 1855.9688n 0 1952.6250n 0 1953.6250n {vdd} 
+ 2050.2812n {vdd} 2051.2812n 0 2246.0938n 0)
rclk_a clk0_a clk_a 50
xck_a clk_a p1_a p1b_a p1d_a p1db_a p2_a p2b_a p2d_a p2db_a vdda 0 clkgen
vq_a q_a 0 pwl(0.0000n {vdd} 205.3125n {vdd} 206.3125n 0 400.6250n 0 401.6250n {vdd} 
+ 595.9375n {vdd} 596.9375n 0 791.2500n 0 792.2500n {vdd} 986.5625n {vdd} 987.5625n 0 
+ 1181.8750n 0 1182.8750n {vdd} 1377.1875n {vdd} 1378.1875n 0 1572.5000n 0 1573.5000n {vdd} 
+ 1767.8125n {vdd} 1768.8125n 0 1963.1250n 0 1964.1250n {vdd})
vqb_a qb_a 0 pwl(0.0000n 0 205.3125n 0 206.3125n {vdd} 400.6250n {vdd} 401.6250n 0 595.9375n 0 
+ 596.9375n {vdd} 791.2500n {vdd} 792.2500n 0 986.5625n 0 987.5625n {vdd} 1181.8750n {vdd} 
+ 1182.8750n 0 1377.1875n 0 1378.1875n {vdd} 1572.5000n {vdd} 1573.5000n 0 1767.8125n 0 
+ 1768.8125n {vdd} 1963.1250n {vdd} 1964.1250n 0)
xdl_a q_a qb_a p2d_a rp_a rpb_a rn_a rnb_a vdda 0 daclogic
x1_a ip_a in_a refp_a refn_a v1p_a v1n_a vcmi_a vcmo_a ib1_a p1_a p1b_a p1d_a p1db_a p2_a p2b_a p2d_a p2db_a rp_a rpb_a rn_a rnb_a vdda 0 integ1
x2_a v1p_a v1n_a refp_a refn_a v2p_a v2n_a vcmi_a vcmo_a ib2_a p1_a p1b_a p1d_a p1db_a p2_a p2b_a p2d_a p2db_a rp_a rpb_a rn_a rnb_a vdda 0 integ2
* comparator input load on integ2
cl2p_a v2p_a 0 50f
cl2n_a v2n_a 0 50f
.ic v(x1_a.sp)={vdd/3} v(x1_a.sn)={vdd/3} v(v1p_a)={vdd/2} v(v1n_a)={vdd/2} v(x1_a.vcmfb)=0.89
+ v(x2_a.sp)={vdd/3} v(x2_a.sn)={vdd/3} v(v2p_a)={vdd/2} v(v2n_a)={vdd/2} v(x2_a.vcmfb)=0.86
+ v(x2_a.ldp)={vdd/2} v(x2_a.ldn)={vdd/2}
* ---- copy _b (CLK held low 2 us in cycle 10) ----
iib_b vdda ibias_b 10u
rib_b vdda ibias_b 10meg
xb_b ibias_b ib1_b ib2_b vcmi_b vcmo_b vdda 0 bias
vrefp_b refp0_b 0 {vdd/2+0.5}
rrefp_b refp0_b refp_b 10
crefp_b refp_b 0 100p
vrefn_b refn0_b 0 {vdd/2-0.5}
rrefn_b refn0_b refn_b 10
crefn_b refn_b 0 100p
vip_b ip0_b 0 {vdd/2}
rip_b ip0_b ip_b 100
vin_b in0_b 0 {vdd/2}
rin_b in0_b in_b 100
vclk_b clk0_b 0 pwl(0.0000n {vdd} 97.1562n {vdd} 98.1562n 0 194.8125n 0 195.8125n {vdd} 
+ 292.4688n {vdd} 293.4688n 0 390.1250n 0 391.1250n {vdd} 487.7812n {vdd} 488.7812n 0 
+ 585.4375n 0 586.4375n {vdd} 683.0938n {vdd} 684.0938n 0 780.7500n 0 781.7500n {vdd} 
+ 878.4062n {vdd} 879.4062n 0 976.0625n 0 977.0625n {vdd} 1073.7188n {vdd} 1074.7188n 0 
+ 1171.3750n 0 1172.3750n {vdd} 1269.0312n {vdd} 1270.0312n 0 1366.6875n 0 1367.6875n {vdd} 
+ 1464.3438n {vdd} 1465.3438n 0 1562.0000n 0 1563.0000n {vdd} 1659.6562n {vdd} 1660.6562n 0 
+ 1757.3125n 0 1758.3125n {vdd} 1854.9688n {vdd} 1855.9688n 0 1952.6250n 0 1953.6250n {vdd} 
+ 2050.2812n {vdd} 2051.2812n 0 4150.7812n 0)
rclk_b clk0_b clk_b 50
xck_b clk_b p1_b p1b_b p1d_b p1db_b p2_b p2b_b p2d_b p2db_b vdda 0 clkgen
vq_b q_b 0 pwl(0.0000n {vdd} 205.3125n {vdd} 206.3125n 0 400.6250n 0 401.6250n {vdd} 
+ 595.9375n {vdd} 596.9375n 0 791.2500n 0 792.2500n {vdd} 986.5625n {vdd} 987.5625n 0 
+ 1181.8750n 0 1182.8750n {vdd} 1377.1875n {vdd} 1378.1875n 0 1572.5000n 0 1573.5000n {vdd} 
+ 1767.8125n {vdd} 1768.8125n 0 1963.1250n 0 1964.1250n {vdd})
vqb_b qb_b 0 pwl(0.0000n 0 205.3125n 0 206.3125n {vdd} 400.6250n {vdd} 401.6250n 0 595.9375n 0 
+ 596.9375n {vdd} 791.2500n {vdd} 792.2500n 0 986.5625n 0 987.5625n {vdd} 1181.8750n {vdd} 
+ 1182.8750n 0 1377.1875n 0 1378.1875n {vdd} 1572.5000n {vdd} 1573.5000n 0 1767.8125n 0 
+ 1768.8125n {vdd} 1963.1250n {vdd} 1964.1250n 0)
xdl_b q_b qb_b p2d_b rp_b rpb_b rn_b rnb_b vdda 0 daclogic
x1_b ip_b in_b refp_b refn_b v1p_b v1n_b vcmi_b vcmo_b ib1_b p1_b p1b_b p1d_b p1db_b p2_b p2b_b p2d_b p2db_b rp_b rpb_b rn_b rnb_b vdda 0 integ1
x2_b v1p_b v1n_b refp_b refn_b v2p_b v2n_b vcmi_b vcmo_b ib2_b p1_b p1b_b p1d_b p1db_b p2_b p2b_b p2d_b p2db_b rp_b rpb_b rn_b rnb_b vdda 0 integ2
* comparator input load on integ2
cl2p_b v2p_b 0 50f
cl2n_b v2n_b 0 50f
.ic v(x1_b.sp)={vdd/3} v(x1_b.sn)={vdd/3} v(v1p_b)={vdd/2} v(v1n_b)={vdd/2} v(x1_b.vcmfb)=0.89
+ v(x2_b.sp)={vdd/3} v(x2_b.sn)={vdd/3} v(v2p_b)={vdd/2} v(v2n_b)={vdd/2} v(x2_b.vcmfb)=0.86
+ v(x2_b.ldp)={vdd/2} v(x2_b.ldn)={vdd/2}

.options method=gear reltol=1e-4
.save v(v1p_a) v(v1n_a) v(v1p_b) v(v1n_b) v(vcmo_a) v(p2_a) v(p2_b) v(vdda)
.control
set num_threads=1
tran 0.1n 4110.781n 0 0.5n
* values at given times by indexing (no meas: its result lines would read as figures)
let v1a = v(v1p_a) - v(v1n_a)
let v1b = v(v1p_b) - v(v1n_b)
let cma = (v(v1p_a) + v(v1n_a))/2 - v(vcmo_a)
let vh = v(vdda)[0]/2
let tw0 = 1.993125e-06
let tw1 = 2.103125e-06
let w0 = time lt tw0
let n0 = mean(w0)*length(w0)
* p2's rise in cycle 10, copy a: first point above VDDA/2 in the window, then interpolated
let wl = (time ge tw0) * (time lt tw1) * (v(p2_a) lt vh)
let kk = floor(n0 + mean(wl)*length(wl) + 0.5)
let ta = time[kk-1]
let tb = time[kk]
let pa = v(p2_a)[kk-1]
let pb = v(p2_a)[kk]
let t2a = ta + (vh - pa)*(tb - ta)/(pb - pa)
* the same for copy b
let wl = (time ge tw0) * (time lt tw1) * (v(p2_b) lt vh)
let kk = floor(n0 + mean(wl)*length(wl) + 0.5)
let ta = time[kk-1]
let tb = time[kk]
let pa = v(p2_b)[kk-1]
let pb = v(p2_b)[kk]
let t2b = ta + (vh - pa)*(tb - ta)/(pb - pa)
* v1 of copy b 1.5 ns before p2's rise, of copy a 85 ns after it, of copy b 2000 ns after it
let tq = t2b - 1.5e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let vbef = v1b[k-1] + (v1b[k]-v1b[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let cmerr = cma[k-1] + (cma[k]-cma[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let vbefa = v1a[k-1] + (v1a[k]-v1a[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let tq = t2a + 85e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let v85 = v1a[k-1] + (v1a[k]-v1a[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let tq = t2b + 2000.0e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let vfin = v1b[k-1] + (v1b[k]-v1b[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let ok = 0
if (t2a > tw0) & (t2a < tw1) & (abs(t2a - t2b) < 1e-9) & (abs(vfin - vbef) > 0.1) & (abs(vfin - vbef) < 0.25) & (abs(vbef - vbefa) < 1e-3) & (abs(cmerr) < 0.05)
  let ok = 1
end
if ok > 0
  let err_pct = 100*abs(v85 - vfin)/abs(vfin - vbef)
  echo "err_pct = $&err_pct"
end
echo "info: p2 rise $&t2a s (copy a) $&t2b s (copy b); v1 before $&vbef, at 85 ns $&v85, final $&vfin; output CM - vcmo $&cmerr"
.endc
.end
