* The OTA outputs, refresh-switch controls, summing nodes, vcmfb and the left plates of CS2 (lsp,
* lsn) and CD2 (ldp, ldn) are pins for the stab bench, as in integ1. The levels above join oap to
* outp, oan to outn, rf to p1 and rfb to p1b.
.subckt integ2 v1p v1n refp refn outp outn vcmi vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb
+ vdda vss oap oan sp sn vcmfb lsp lsn ldp ldn rf rfb

* OTA AND CMFB
xota sn sp oap oan vcmfb vbcm ib rf rfb vdda vss ota2
xcm outp outn vcmfb vcmo vbcm p1 p1b p2 p2b vdda vss crp crn cmfb

* LEFT PLATES SHORTED
* CS2 plates meet in p2d, CD2 plates in p1d, where they settle at the mid-point.
xsls lsp lsn p2d p2db vdda vss swtg
xsld ldp ldn p1d p1db vdda vss swtg

* SWITCHES, P SIDE
xsip v1p lsp p1d p1db vdda vss swtg
xscp tsp vcmi p1 p1b vdda vss swtg
xssp tsp sp p2 p2b vdda vss swtg
xsrpp refp ldp rp rpb vdda vss swtg
xsrnp refn ldp rn rnb vdda vss swtg
xdcp tdp vcmi p1 p1b vdda vss swtg
xdsp tdp sp p2 p2b vdda vss swtg

* SWITCHES, N SIDE
xsin v1n lsn p1d p1db vdda vss swtg
xscn tsn vcmi p1 p1b vdda vss swtg
xssn tsn sn p2 p2b vdda vss swtg
xsrpn refn ldn rp rpb vdda vss swtg
xsrnn refp ldn rn rnb vdda vss swtg
xdcn tdn vcmi p1 p1b vdda vss swtg
xdsn tdn sn p2 p2b vdda vss swtg

* CS2 3 x 100 fF, CD2 100 fF, CI2 6 x 100 fF a side
* a2 = CS2/CI2 = 1/2 and CD2/CI2 = 2 a1 a2 = 1/6. integ2's noise and mismatch are shaped by the
* first loop, so a 100 fF unit serves.
* Unit 8.11u square. Top plates face the summing node.
xcsp1 tsp lsp cap_cmim w=8.11u l=8.11u
xcsp2 tsp lsp cap_cmim w=8.11u l=8.11u
xcsp3 tsp lsp cap_cmim w=8.11u l=8.11u
xcsn1 tsn lsn cap_cmim w=8.11u l=8.11u
xcsn2 tsn lsn cap_cmim w=8.11u l=8.11u
xcsn3 tsn lsn cap_cmim w=8.11u l=8.11u
xcdp tdp ldp cap_cmim w=8.11u l=8.11u
xcdn tdn ldn cap_cmim w=8.11u l=8.11u
xcip1 sp outp cap_cmim w=8.11u l=8.11u
xcip2 sp outp cap_cmim w=8.11u l=8.11u
xcip3 sp outp cap_cmim w=8.11u l=8.11u
xcip4 sp outp cap_cmim w=8.11u l=8.11u
xcip5 sp outp cap_cmim w=8.11u l=8.11u
xcip6 sp outp cap_cmim w=8.11u l=8.11u
xcin1 sn outn cap_cmim w=8.11u l=8.11u
xcin2 sn outn cap_cmim w=8.11u l=8.11u
xcin3 sn outn cap_cmim w=8.11u l=8.11u
xcin4 sn outn cap_cmim w=8.11u l=8.11u
xcin5 sn outn cap_cmim w=8.11u l=8.11u
xcin6 sn outn cap_cmim w=8.11u l=8.11u

* WIRE ESTIMATES
* MIM bottom plates at 5% of their capacitance, and routing.
cwsp sp vss 20f
cwsn sn vss 20f
cwtsp tsp vss 5f
cwtsn tsn vss 5f
cwtdp tdp vss 5f
cwtdn tdn vss 5f
cwlsp lsp vss 15f
cwlsn lsn vss 15f
cwldp ldp vss 5f
cwldn ldn vss 5f
* outputs: CI2 bottom plates 30f, Cc bottom plate 5f, routing 50f
cwop outp vss 85f
cwon outn vss 85f
cwcrp crp vss 7.5f
cwcrn crn vss 7.5f
cwcm vcmfb vss 5f
.ends integ2
