* integ1: first integrator of notad2: delaying SC integrator, bottom-plate sampling, fully
* differential, with ota1 and its SC CMFB. a1 = CS1/CI1 = 1/6 for input and DAC alike.
* p side (n side mirrored): CS1p (4 x 250 fF) left plate lp: to inp in p1d, to refp when rp, to refn
* when rn; right plate tp: to vcmi in p1, to the summing node sp in p2. CI1p (24 x 250 fF) between
* sp (top plate) and outp. sp drives ota1's inn, sn drives ota1's inp, so outp rises with inp and
* v1 = outp - outn moves by a1*(u - y*Vref) per cycle, y = +1 when rp.
* ota1's class AB refresh switches take rf = p1, rfb = p1b. Unit MIM 12.85u x 12.85u = 250 fF
* (1.5 fF/um^2 plus 0.04 fF/um of perimeter in the kit's model).
.subckt integ1 inp inn refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda vss
* the integrator: its core with the OTA outputs joined to the outputs (nothing else in between)
xcore inp inn refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda vss
+ outp outn sp sn vcmfb p1 p1b integ1_core
.ends integ1

* integ1_core: the whole of integ1, with the OTA's outputs (oap, oan) apart from the integrator
* outputs (outp, outn: CI1, CMFB, wire loads, next stage), the summing nodes and vcmfb as pins, and
* the OTA's Rb refresh-switch controls rf, rfb apart from p1, p1b, so that benches/stab.sp can break
* the loops at the OTA outputs and give the floating nodes a DC path. integ1 above joins oap to outp,
* oan to outn, rf to p1 and rfb to p1b.
.subckt integ1_core inp inn refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda vss
+ oap oan sp sn vcmfb rf rfb
* OTA: inputs sn (+) and sp (-); Rb refresh switches on rf = p1 (joined in integ1)
xota sn sp oap oan vcmfb vbcm ib rf rfb vdda vss ota1
* common-mode feedback
xcm outp outn vcmfb vcmo vbcm p1 p1b p2 p2b vdda vss cmfb
* ---- p side ----
* input switch: inp onto CS1p's left plate in p1d
xsip inp lp p1d p1db vdda vss swtg m=2
* DAC switch: refp onto the left plate when rp (y = +1)
xsrpp refp lp rp rpb vdda vss swtg m=2
* DAC switch: refn onto the left plate when rn (y = -1)
xsrnp refn lp rn rnb vdda vss swtg m=2
* right plate to vcmi in p1 (opens first: bottom-plate sampling)
xscp tp vcmi p1 p1b vdda vss swtg m=2
* right plate to the summing node in p2
xssp tp sp p2 p2b vdda vss swtg m=2
* CS1p unit 1 of 4, 250 fF: top plate tp (summing-node side), bottom plate lp
xcsp0 tp lp cap_cmim w=12.85u l=12.85u
* CS1p unit 2 of 4, 250 fF: top plate tp (summing-node side), bottom plate lp
xcsp1 tp lp cap_cmim w=12.85u l=12.85u
* CS1p unit 3 of 4, 250 fF: top plate tp (summing-node side), bottom plate lp
xcsp2 tp lp cap_cmim w=12.85u l=12.85u
* CS1p unit 4 of 4, 250 fF: top plate tp (summing-node side), bottom plate lp
xcsp3 tp lp cap_cmim w=12.85u l=12.85u
* CI1p unit 1 of 24, 250 fF: top plate sp, bottom plate outp
xcip0 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 2 of 24, 250 fF: top plate sp, bottom plate outp
xcip1 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 3 of 24, 250 fF: top plate sp, bottom plate outp
xcip2 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 4 of 24, 250 fF: top plate sp, bottom plate outp
xcip3 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 5 of 24, 250 fF: top plate sp, bottom plate outp
xcip4 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 6 of 24, 250 fF: top plate sp, bottom plate outp
xcip5 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 7 of 24, 250 fF: top plate sp, bottom plate outp
xcip6 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 8 of 24, 250 fF: top plate sp, bottom plate outp
xcip7 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 9 of 24, 250 fF: top plate sp, bottom plate outp
xcip8 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 10 of 24, 250 fF: top plate sp, bottom plate outp
xcip9 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 11 of 24, 250 fF: top plate sp, bottom plate outp
xcip10 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 12 of 24, 250 fF: top plate sp, bottom plate outp
xcip11 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 13 of 24, 250 fF: top plate sp, bottom plate outp
xcip12 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 14 of 24, 250 fF: top plate sp, bottom plate outp
xcip13 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 15 of 24, 250 fF: top plate sp, bottom plate outp
xcip14 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 16 of 24, 250 fF: top plate sp, bottom plate outp
xcip15 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 17 of 24, 250 fF: top plate sp, bottom plate outp
xcip16 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 18 of 24, 250 fF: top plate sp, bottom plate outp
xcip17 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 19 of 24, 250 fF: top plate sp, bottom plate outp
xcip18 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 20 of 24, 250 fF: top plate sp, bottom plate outp
xcip19 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 21 of 24, 250 fF: top plate sp, bottom plate outp
xcip20 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 22 of 24, 250 fF: top plate sp, bottom plate outp
xcip21 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 23 of 24, 250 fF: top plate sp, bottom plate outp
xcip22 sp outp cap_cmim w=12.85u l=12.85u
* CI1p unit 24 of 24, 250 fF: top plate sp, bottom plate outp
xcip23 sp outp cap_cmim w=12.85u l=12.85u
* wire load: summing node sp routing
cwsp sp vss 20f
* wire load: output outp routing
cwop outp vss 50f
* wire load: CS1p bottom plates, 5% of 1 pF
cwlp lp vss 50f
* wire load: CI1p bottom plates, 5% of 6 pF, on the output
cwip outp vss 300f
* wire load: right-plate node tp routing
cwtp tp vss 10f
* ---- n side ----
* input switch: inn onto CS1n's left plate in p1d
xsin inn ln p1d p1db vdda vss swtg m=2
* DAC switch: refn onto the left plate when rp (y = +1)
xsrpn refn ln rp rpb vdda vss swtg m=2
* DAC switch: refp onto the left plate when rn (y = -1)
xsrnn refp ln rn rnb vdda vss swtg m=2
* right plate to vcmi in p1 (opens first: bottom-plate sampling)
xscn tn vcmi p1 p1b vdda vss swtg m=2
* right plate to the summing node in p2
xssn tn sn p2 p2b vdda vss swtg m=2
* CS1n unit 1 of 4, 250 fF: top plate tn (summing-node side), bottom plate ln
xcsn0 tn ln cap_cmim w=12.85u l=12.85u
* CS1n unit 2 of 4, 250 fF: top plate tn (summing-node side), bottom plate ln
xcsn1 tn ln cap_cmim w=12.85u l=12.85u
* CS1n unit 3 of 4, 250 fF: top plate tn (summing-node side), bottom plate ln
xcsn2 tn ln cap_cmim w=12.85u l=12.85u
* CS1n unit 4 of 4, 250 fF: top plate tn (summing-node side), bottom plate ln
xcsn3 tn ln cap_cmim w=12.85u l=12.85u
* CI1n unit 1 of 24, 250 fF: top plate sn, bottom plate outn
xcin0 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 2 of 24, 250 fF: top plate sn, bottom plate outn
xcin1 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 3 of 24, 250 fF: top plate sn, bottom plate outn
xcin2 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 4 of 24, 250 fF: top plate sn, bottom plate outn
xcin3 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 5 of 24, 250 fF: top plate sn, bottom plate outn
xcin4 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 6 of 24, 250 fF: top plate sn, bottom plate outn
xcin5 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 7 of 24, 250 fF: top plate sn, bottom plate outn
xcin6 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 8 of 24, 250 fF: top plate sn, bottom plate outn
xcin7 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 9 of 24, 250 fF: top plate sn, bottom plate outn
xcin8 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 10 of 24, 250 fF: top plate sn, bottom plate outn
xcin9 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 11 of 24, 250 fF: top plate sn, bottom plate outn
xcin10 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 12 of 24, 250 fF: top plate sn, bottom plate outn
xcin11 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 13 of 24, 250 fF: top plate sn, bottom plate outn
xcin12 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 14 of 24, 250 fF: top plate sn, bottom plate outn
xcin13 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 15 of 24, 250 fF: top plate sn, bottom plate outn
xcin14 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 16 of 24, 250 fF: top plate sn, bottom plate outn
xcin15 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 17 of 24, 250 fF: top plate sn, bottom plate outn
xcin16 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 18 of 24, 250 fF: top plate sn, bottom plate outn
xcin17 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 19 of 24, 250 fF: top plate sn, bottom plate outn
xcin18 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 20 of 24, 250 fF: top plate sn, bottom plate outn
xcin19 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 21 of 24, 250 fF: top plate sn, bottom plate outn
xcin20 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 22 of 24, 250 fF: top plate sn, bottom plate outn
xcin21 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 23 of 24, 250 fF: top plate sn, bottom plate outn
xcin22 sn outn cap_cmim w=12.85u l=12.85u
* CI1n unit 24 of 24, 250 fF: top plate sn, bottom plate outn
xcin23 sn outn cap_cmim w=12.85u l=12.85u
* wire load: summing node sn routing
cwsn sn vss 20f
* wire load: output outn routing
cwon outn vss 50f
* wire load: CS1n bottom plates, 5% of 1 pF
cwln ln vss 50f
* wire load: CI1n bottom plates, 5% of 6 pF, on the output
cwin outn vss 300f
* wire load: right-plate node tn routing
cwtn tn vss 10f
.ends integ1_core
