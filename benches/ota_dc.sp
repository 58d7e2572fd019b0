ota_dc: DC gain of ota1 and ota2 with their integrators' loads, least value over +-0.6 V output
vdd vdda 0 {vdd}
iib vdda ibias 10u
rib vdda ibias 10meg
xb ibias ib1 ib2 vcmi vcmo vdda 0 bias
vrf rf 0 {vdd}
vrfb rfb 0 0
vt vodt 0 0
* SERVOS
* Bench fixtures. The differential servo has gain 1, so the OTA's own gain closes the loop, and
* gain = d(vod)/d(vid) along the sweep. The common-mode servo on vcmfb is bounded to +-0.5 V
* about vbcm (slope 5 at the target): unbounded, it left gmin and source stepping failing at
* ss_cold and the operating point came from the transient fallback.

* ota1 with fixtures
e1d vid1 0 vodt vod1 1
e1o vod1 0 o1p o1n 1
e1p i1p vcmi vid1 0 0.5
e1n i1n vcmi vid1 0 -0.5
e1c cm1 0 value={v(vbcm1) + 0.5*tanh(10*((v(o1p)+v(o1n))/2 - v(vcmo)))}
x1 i1p i1n o1p o1n cm1 vbcm1 ib1 rf rfb vdda 0 ota1
* ota1 load: integ1's loads are capacitors, which leave the DC gain as it is; 0.85 pF per side stands
* for CI1 in series with CS1 + Cin, CS2, the CMFB caps and the wiring
c1p o1p 0 0.85p
c1n o1n 0 0.85p
* ota2 with fixtures
e2d vid2 0 vodt vod2 1
e2o vod2 0 o2p o2n 1
e2p i2p vcmi vid2 0 0.5
e2n i2n vcmi vid2 0 -0.5
e2c cm2 0 value={v(vbcm2) + 0.5*tanh(10*((v(o2p)+v(o2n))/2 - v(vcmo)))}
x2 i2p i2n o2p o2n cm2 vbcm2 ib2 rf rfb vdda 0 ota2
* ota2 load: likewise capacitive (CI2 in series with CS2 + CD2, CMFB caps, comparator, wiring)
c2p o2p 0 0.3p
c2n o2n 0 0.3p
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
dc vt -0.62 0.62 0.01
let g1 = deriv(v(vod1))/deriv(v(vid1))
let g2 = deriv(v(vod2))/deriv(v(vid2))
let n = length(g1)
let g1w = g1[2,n-3]
let g2w = g2[2,n-3]
let g1min = vecmin(g1w)
let g2min = vecmin(g2w)
let cm1err = vecmax(abs((v(o1p)+v(o1n))/2 - v(vcmo)))
let cm2err = vecmax(abs((v(o2p)+v(o2n))/2 - v(vcmo)))
if (g1min > 0) & (cm1err < 0.01)
  let gain1_min_db = 20*log10(g1min)
  echo "gain1_min_db = $&gain1_min_db"
end
if (g2min > 0) & (cm2err < 0.01)
  let gain2_min_db = 20*log10(g2min)
  echo "gain2_min_db = $&gain2_min_db"
end

* CURVE FOR THE DATASHEET
* Gain in dB against differential output over the judged points, into the run folder.
let vod1_win = v(vod1)[2,n-3]
let gain1_win = 20*log10(abs(g1w))
let vod2_win = v(vod2)[2,n-3]
let gain2_win = 20*log10(abs(g2w))
set run = $curplot
setplot new
let vod1 = {$run}.vod1_win
let gain1_db = {$run}.gain1_win
let vod2 = {$run}.vod2_win
let gain2_db = {$run}.gain2_win
setscale vod1
set wr_singlescale
set wr_vecnames
wrdata ota_dc_gain.dat gain1_db vod2 gain2_db
.endc
.end
