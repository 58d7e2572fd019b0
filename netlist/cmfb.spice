* Switched-capacitor CMFB. The bottom plates of the refresh caps (rbp, rbn) are pins, so that the
* level above can load them with its wire estimate; the cell itself holds no ideal element.
.subckt cmfb outp outn vcmfb vcmo vbcm p1 p1b p2 p2b vdda vss rbp rbn

* SENSE CAPS
* 100 fF, top plate on vcmfb
xccp vcmfb outp cap_cmim w=8.11u l=8.11u
xccn vcmfb outn cap_cmim w=8.11u l=8.11u

* REFRESH CAPS
* 150 fF: larger than Cc, because their switches' charge injection sets the CM offset
xcrp rap rbp cap_cmim w=10u l=10u
xcrn ran rbn cap_cmim w=10u l=10u

* p1: across vcmo and vbcm
xs1p rap vcmo p1 p1b vdda vss swtg
xs2p rbp vbcm p1 p1b vdda vss swtg
xs1n ran vcmo p1 p1b vdda vss swtg
xs2n rbn vbcm p1 p1b vdda vss swtg

* p2: across Cc
xs3p rap outp p2 p2b vdda vss swtg
xs4p rbp vcmfb p2 p2b vdda vss swtg
xs3n ran outn p2 p2b vdda vss swtg
xs4n rbn vcmfb p2 p2b vdda vss swtg

* vcmfb dummies
* Clocked in antiphase with both ends on vcmfb, they take up the channel charge that xs4p and xs4n
* release into vcmfb when p2 opens.
xdp vcmfb vcmfb p2b p2 vdda vss swtg
xdn vcmfb vcmfb p2b p2 vdda vss swtg
.ends cmfb
