* oap, oan (OTA outputs), rf, rfb (refresh-switch controls), sp, sn (summing nodes) and vcmfb are
* pins of their own, so that the stab bench can break the loops and hold the floating nodes. The
* levels above join oap to outp, oan to outn, rf to p1 and rfb to p1b in their instance lines.
.subckt integ1 inp inn refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb
+ vdda vss oap oan sp sn vcmfb rf rfb

* OTA AND CMFB
xota sn sp oap oan vcmfb vbcm ib rf rfb vdda vss ota1
xcm outp outn vcmfb vcmo vbcm p1 p1b p2 p2b vdda vss crp crn cmfb

* SWITCHES, P SIDE
* Two unit gates in parallel on each side of CS1: about 0.7 ns with the pair in series.
xsip1 inp lp p1d p1db vdda vss swtg
xsip2 inp lp p1d p1db vdda vss swtg
xsrpp1 refp lp rp rpb vdda vss swtg
xsrpp2 refp lp rp rpb vdda vss swtg
xsrnp1 refn lp rn rnb vdda vss swtg
xsrnp2 refn lp rn rnb vdda vss swtg
xscp1 tp vcmi p1 p1b vdda vss swtg
xscp2 tp vcmi p1 p1b vdda vss swtg
xssp1 tp sp p2 p2b vdda vss swtg
xssp2 tp sp p2 p2b vdda vss swtg

* SWITCHES, N SIDE
xsin1 inn ln p1d p1db vdda vss swtg
xsin2 inn ln p1d p1db vdda vss swtg
xsrpn1 refn ln rp rpb vdda vss swtg
xsrpn2 refn ln rp rpb vdda vss swtg
xsrnn1 refp ln rn rnb vdda vss swtg
xsrnn2 refp ln rn rnb vdda vss swtg
xscn1 tn vcmi p1 p1b vdda vss swtg
xscn2 tn vcmi p1 p1b vdda vss swtg
xssn1 tn sn p2 p2b vdda vss swtg
xssn2 tn sn p2 p2b vdda vss swtg

* CS1, 4 x 250 fF a side
* 1 pF keeps the sampled kT/C near 11 uV rms in band at OSR 128.
* Unit 12.85u square: 1.5 fF/um^2 and 0.04 fF/um of perimeter. Top plates face the summing node.
xcsp1 tp lp cap_cmim w=12.85u l=12.85u
xcsp2 tp lp cap_cmim w=12.85u l=12.85u
xcsp3 tp lp cap_cmim w=12.85u l=12.85u
xcsp4 tp lp cap_cmim w=12.85u l=12.85u
xcsn1 tn ln cap_cmim w=12.85u l=12.85u
xcsn2 tn ln cap_cmim w=12.85u l=12.85u
xcsn3 tn ln cap_cmim w=12.85u l=12.85u
xcsn4 tn ln cap_cmim w=12.85u l=12.85u

* CI1, 24 x 250 fF a side
* 6 pF for a1 = CS1/CI1 = 1/6, from the same unit so that the ratio tracks.
xcip1 sp outp cap_cmim w=12.85u l=12.85u
xcip2 sp outp cap_cmim w=12.85u l=12.85u
xcip3 sp outp cap_cmim w=12.85u l=12.85u
xcip4 sp outp cap_cmim w=12.85u l=12.85u
xcip5 sp outp cap_cmim w=12.85u l=12.85u
xcip6 sp outp cap_cmim w=12.85u l=12.85u
xcip7 sp outp cap_cmim w=12.85u l=12.85u
xcip8 sp outp cap_cmim w=12.85u l=12.85u
xcip9 sp outp cap_cmim w=12.85u l=12.85u
xcip10 sp outp cap_cmim w=12.85u l=12.85u
xcip11 sp outp cap_cmim w=12.85u l=12.85u
xcip12 sp outp cap_cmim w=12.85u l=12.85u
xcip13 sp outp cap_cmim w=12.85u l=12.85u
xcip14 sp outp cap_cmim w=12.85u l=12.85u
xcip15 sp outp cap_cmim w=12.85u l=12.85u
xcip16 sp outp cap_cmim w=12.85u l=12.85u
xcip17 sp outp cap_cmim w=12.85u l=12.85u
xcip18 sp outp cap_cmim w=12.85u l=12.85u
xcip19 sp outp cap_cmim w=12.85u l=12.85u
xcip20 sp outp cap_cmim w=12.85u l=12.85u
xcip21 sp outp cap_cmim w=12.85u l=12.85u
xcip22 sp outp cap_cmim w=12.85u l=12.85u
xcip23 sp outp cap_cmim w=12.85u l=12.85u
xcip24 sp outp cap_cmim w=12.85u l=12.85u
xcin1 sn outn cap_cmim w=12.85u l=12.85u
xcin2 sn outn cap_cmim w=12.85u l=12.85u
xcin3 sn outn cap_cmim w=12.85u l=12.85u
xcin4 sn outn cap_cmim w=12.85u l=12.85u
xcin5 sn outn cap_cmim w=12.85u l=12.85u
xcin6 sn outn cap_cmim w=12.85u l=12.85u
xcin7 sn outn cap_cmim w=12.85u l=12.85u
xcin8 sn outn cap_cmim w=12.85u l=12.85u
xcin9 sn outn cap_cmim w=12.85u l=12.85u
xcin10 sn outn cap_cmim w=12.85u l=12.85u
xcin11 sn outn cap_cmim w=12.85u l=12.85u
xcin12 sn outn cap_cmim w=12.85u l=12.85u
xcin13 sn outn cap_cmim w=12.85u l=12.85u
xcin14 sn outn cap_cmim w=12.85u l=12.85u
xcin15 sn outn cap_cmim w=12.85u l=12.85u
xcin16 sn outn cap_cmim w=12.85u l=12.85u
xcin17 sn outn cap_cmim w=12.85u l=12.85u
xcin18 sn outn cap_cmim w=12.85u l=12.85u
xcin19 sn outn cap_cmim w=12.85u l=12.85u
xcin20 sn outn cap_cmim w=12.85u l=12.85u
xcin21 sn outn cap_cmim w=12.85u l=12.85u
xcin22 sn outn cap_cmim w=12.85u l=12.85u
xcin23 sn outn cap_cmim w=12.85u l=12.85u
xcin24 sn outn cap_cmim w=12.85u l=12.85u

.ends integ1
