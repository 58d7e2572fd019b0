* integ2: second integrator of notad2: delaying SC integrator, bottom-plate sampling, fully
* differential, with ota2 and its SC CMFB. v2 = outp - outn moves by +0.5*v1 - (1/6)*y*1.0 V a cycle.
* CS2 = 300 fF (3 x 100 fF) per side: left plate to v1p (v1n) in p1d; in p2d the left plates of CS2p
* and CS2n are shorted together; right plate to vcmi in p1, to the summing node in p2.
* CD2 = 100 fF per side: left plate to refp when rp and refn when rn (p side; mirrored on the n side)
* in p2d; in p1d the left plates of CD2p and CD2n are shorted (they settle at the reference mid-point);
* right plate to vcmi in p1, to the summing node in p2. CI2 = 600 fF (6 x 100 fF) per side between the
* summing node (top plate) and the output. sp drives ota2's inn, sn its inp.
* Unit MIM 8.11u x 8.11u = 100 fF.
.subckt integ2 v1p v1n refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda vss
* the integrator: its core with the OTA outputs joined to the outputs (nothing else in between)
xcore v1p v1n refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda vss
+ outp outn sp sn vcmfb lsp lsn ldp ldn p1 p1b integ2_core
.ends integ2

* integ2_core: the whole of integ2, with the OTA's outputs (oap, oan) apart from the integrator
* outputs, and the summing nodes, vcmfb, the left plates of CS2 (lsp, lsn) and CD2 (ldp, ldn) and the
* OTA's rf, rfb as pins for benches/stab.sp (see integ1_core); integ2 joins rf to p1, rfb to p1b.
.subckt integ2_core v1p v1n refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda vss
+ oap oan sp sn vcmfb lsp lsn ldp ldn rf rfb
* OTA: inputs sn (+) and sp (-); Rb refresh switches on rf = p1 (joined in integ2)
xota sn sp oap oan vcmfb vbcm ib rf rfb vdda vss ota2
* common-mode feedback
xcm outp outn vcmfb vcmo vbcm p1 p1b p2 p2b vdda vss cmfb
* CS2 left plates shorted together in p2d
xsls lsp lsn p2d p2db vdda vss swtg m=1
* CD2 left plates shorted together in p1d
xsld ldp ldn p1d p1db vdda vss swtg m=1
* ---- p side ----
* CS2p left plate to v1p in p1d
xsip v1p lsp p1d p1db vdda vss swtg m=1
* CS2p right plate to vcmi in p1
xscp tsp vcmi p1 p1b vdda vss swtg m=1
* CS2p right plate to the summing node in p2
xssp tsp sp p2 p2b vdda vss swtg m=1
* CS2p unit 1 of 3, 100 fF: top plate tsp, bottom plate lsp
xcsp0 tsp lsp cap_cmim w=8.11u l=8.11u
* CS2p unit 2 of 3, 100 fF: top plate tsp, bottom plate lsp
xcsp1 tsp lsp cap_cmim w=8.11u l=8.11u
* CS2p unit 3 of 3, 100 fF: top plate tsp, bottom plate lsp
xcsp2 tsp lsp cap_cmim w=8.11u l=8.11u
* CD2p left plate to refp when rp
xsrpp refp ldp rp rpb vdda vss swtg m=1
* CD2p left plate to refn when rn
xsrnp refn ldp rn rnb vdda vss swtg m=1
* CD2p right plate to vcmi in p1
xdcp tdp vcmi p1 p1b vdda vss swtg m=1
* CD2p right plate to the summing node in p2
xdsp tdp sp p2 p2b vdda vss swtg m=1
* CD2p, 100 fF: top plate tdp, bottom plate ldp
xcdp tdp ldp cap_cmim w=8.11u l=8.11u
* CI2p unit 1 of 6, 100 fF: top plate sp, bottom plate outp
xcip0 sp outp cap_cmim w=8.11u l=8.11u
* CI2p unit 2 of 6, 100 fF: top plate sp, bottom plate outp
xcip1 sp outp cap_cmim w=8.11u l=8.11u
* CI2p unit 3 of 6, 100 fF: top plate sp, bottom plate outp
xcip2 sp outp cap_cmim w=8.11u l=8.11u
* CI2p unit 4 of 6, 100 fF: top plate sp, bottom plate outp
xcip3 sp outp cap_cmim w=8.11u l=8.11u
* CI2p unit 5 of 6, 100 fF: top plate sp, bottom plate outp
xcip4 sp outp cap_cmim w=8.11u l=8.11u
* CI2p unit 6 of 6, 100 fF: top plate sp, bottom plate outp
xcip5 sp outp cap_cmim w=8.11u l=8.11u
* wire load: summing node sp routing
cwsp sp vss 20f
* wire load: output outp routing
cwop outp vss 50f
* wire load: CS2p bottom plates, 5% of 300 fF
cwlsp lsp vss 15f
* wire load: CD2p bottom plate, 5% of 100 fF
cwldp ldp vss 5f
* wire load: CI2p bottom plates, 5% of 600 fF, on the output
cwip outp vss 30f
* wire load: right-plate nodes routing
cwtsp tsp vss 5f
* wire load: CD2 right-plate routing
cwtdp tdp vss 5f
* ---- n side ----
* CS2n left plate to v1n in p1d
xsin v1n lsn p1d p1db vdda vss swtg m=1
* CS2n right plate to vcmi in p1
xscn tsn vcmi p1 p1b vdda vss swtg m=1
* CS2n right plate to the summing node in p2
xssn tsn sn p2 p2b vdda vss swtg m=1
* CS2n unit 1 of 3, 100 fF: top plate tsn, bottom plate lsn
xcsn0 tsn lsn cap_cmim w=8.11u l=8.11u
* CS2n unit 2 of 3, 100 fF: top plate tsn, bottom plate lsn
xcsn1 tsn lsn cap_cmim w=8.11u l=8.11u
* CS2n unit 3 of 3, 100 fF: top plate tsn, bottom plate lsn
xcsn2 tsn lsn cap_cmim w=8.11u l=8.11u
* CD2n left plate to refn when rp
xsrpn refn ldn rp rpb vdda vss swtg m=1
* CD2n left plate to refp when rn
xsrnn refp ldn rn rnb vdda vss swtg m=1
* CD2n right plate to vcmi in p1
xdcn tdn vcmi p1 p1b vdda vss swtg m=1
* CD2n right plate to the summing node in p2
xdsn tdn sn p2 p2b vdda vss swtg m=1
* CD2n, 100 fF: top plate tdn, bottom plate ldn
xcdn tdn ldn cap_cmim w=8.11u l=8.11u
* CI2n unit 1 of 6, 100 fF: top plate sn, bottom plate outn
xcin0 sn outn cap_cmim w=8.11u l=8.11u
* CI2n unit 2 of 6, 100 fF: top plate sn, bottom plate outn
xcin1 sn outn cap_cmim w=8.11u l=8.11u
* CI2n unit 3 of 6, 100 fF: top plate sn, bottom plate outn
xcin2 sn outn cap_cmim w=8.11u l=8.11u
* CI2n unit 4 of 6, 100 fF: top plate sn, bottom plate outn
xcin3 sn outn cap_cmim w=8.11u l=8.11u
* CI2n unit 5 of 6, 100 fF: top plate sn, bottom plate outn
xcin4 sn outn cap_cmim w=8.11u l=8.11u
* CI2n unit 6 of 6, 100 fF: top plate sn, bottom plate outn
xcin5 sn outn cap_cmim w=8.11u l=8.11u
* wire load: summing node sn routing
cwsn sn vss 20f
* wire load: output outn routing
cwon outn vss 50f
* wire load: CS2n bottom plates, 5% of 300 fF
cwlsn lsn vss 15f
* wire load: CD2n bottom plate, 5% of 100 fF
cwldn ldn vss 5f
* wire load: CI2n bottom plates, 5% of 600 fF, on the output
cwin outn vss 30f
* wire load: right-plate nodes routing
cwtsn tsn vss 5f
* wire load: CD2 right-plate routing
cwtdn tdn vss 5f
.ends integ2_core
