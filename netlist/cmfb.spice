* cmfb: switched-capacitor common-mode feedback of one integrator (notad2).
* Sense caps Cc (100 fF each) from outp and outn to vcmfb, so vcmfb follows the output common mode
* with the sign the OTA needs (output CM up -> vcmfb up -> the OTA's NMOS CMFB devices sink more at
* the folding nodes -> the outputs go down). Refresh caps Cr (150 fF each) sit between vcmo (top
* plate side ra) and vbcm (rb side) in p1 and across Cc (ra to the output, rb to vcmfb) in p2, so in
* steady state Cc holds vcmo - vbcm and vcmfb = vbcm when the output CM equals vcmo.
* Cr is larger than Cc because the unit switches' charge injection into Cr when p1 opens sets the
* CM offset: with Cr = 50 fF, Cc = 150 fF the output CM sat 45 to 85 mV above vcmo (scratch
* transient integ_tr, tt); with Cr = 150 fF, Cc = 100 fF and the vcmfb dummies, about 5 mV (p1) and
* 12 mV (p2) (same run).
.subckt cmfb outp outn vcmfb vcmo vbcm p1 p1b p2 p2b vdda vss
* sense caps, 100 fF: top plate at vcmfb (the high-impedance node), bottom plate at the output
xccp vcmfb outp cap_cmim w=8.11u l=8.11u
xccn vcmfb outn cap_cmim w=8.11u l=8.11u
* refresh cap, 150 fF, p side: top plate rap, bottom plate rbp
xcrp rap rbp cap_cmim w=10u l=10u
xs1p rap vcmo p1 p1b vdda vss swtg m=1
* p1: top plate to vcmo
xs2p rbp vbcm p1 p1b vdda vss swtg m=1
* p1: bottom plate to vbcm
xs3p rap outp p2 p2b vdda vss swtg m=1
* p2: top plate to outp
xs4p rbp vcmfb p2 p2b vdda vss swtg m=1
* p2: bottom plate to vcmfb
* refresh cap, n side
xcrn ran rbn cap_cmim w=10u l=10u
xs1n ran vcmo p1 p1b vdda vss swtg m=1
* p1: top plate to vcmo
xs2n rbn vbcm p1 p1b vdda vss swtg m=1
* p1: bottom plate to vbcm
xs3n ran outn p2 p2b vdda vss swtg m=1
* p2: top plate to outn
xs4n rbn vcmfb p2 p2b vdda vss swtg m=1
* p2: bottom plate to vcmfb
* charge-injection dummies on vcmfb: a unit switch with both ends at vcmfb, clocked in antiphase
* (ck = p2b, ckb = p2), takes up the channel charge that xs4p/xs4n release into vcmfb when p2 opens
xdp vcmfb vcmfb p2b p2 vdda vss swtg m=1
* dummy for xs4p (see above)
xdn vcmfb vcmfb p2b p2 vdda vss swtg m=1
* dummy for xs4n
* wire loads: MIM bottom plates about 5% of each MIM, and the vcmfb wiring
cwccp outp vss 5f
* wire load (Cc bottom plate)
cwccn outn vss 5f
* wire load (Cc bottom plate)
cwcrp rbp vss 7.5f
* wire load (Cr bottom plate)
cwcrn rbn vss 7.5f
* wire load (Cr bottom plate)
cwvcm vcmfb vss 5f
* wire load (vcmfb routing)
.ends cmfb
