"""ota2: the OTA of integ2 (notad2): the circuit of ota1 (see cells/src/ota1.py for the topology,
the class AB coupling and its signs) scaled to about 40 uA for integ2's smaller load.
ib is a diode-connected PMOS carrying ib2 = 2 uA (sunk by the bias cell); PMOS unit 2u/2u at 2 uA
(J = 1 uA/um), NMOS unit 0.5u/2u at 1 uA (J = 2 uA/um); bias branches of 1 uA.
Quiescent current (design): tail 20 + two output branches 8 + ib 2 + four bias branches 4 = 42 uA.
Cb scaled with the source gates' area, Rb about 650 kOhm so Rb*(Cb+Cgs) stays near ota1's.
Measured (ota_dc deck, tt .op, Cb = 46 fF then): input pair gm 158 uS at 10.8 uA; NMOS sink gm 74 uS,
Cgg 26 fF; estimated coupling Cb/(Cb+Cgg) 0.64, so 0.30 of the input's gm: Cb cut to 41 fF (0.29 by the
same estimate). PMOS source gm 43 uS, Cgg 52 fF, Cb 75 fF: about 25 uS (0.16). Rb*(Cb+Cgg) about
44 ns (NMOS), 71 ns (PMOS)."""
PORTS = {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "vcmfb": "in", "vbcm": "out",
         "ib": "inout", "rf": "in", "rfb": "in", "vdda": "inout", "vss": "inout"}

# sizes: ota1 scaled (see the module docstring)
S = dict(
    pu="2u", pl="2u",          # PMOS current unit: 2 uA at J = 1 uA/um
    nu="0.5u", nl="2u",        # NMOS current unit: 1 uA at J = 2 uA/um
    m_tail=10, m_ps=4, m_ns=10, m_cm=8,
    win="36u", lin="0.5u", ngin=4,      # input pair: 10 uA each at 0.28 uA/um
    wcn="8u", lcn="1u", ngcn=1,         # NMOS cascode 8 uA, J = 1 uA/um
    wcp="8u", lcp="1u", ngcp=1,         # PMOS cascode 8 uA
    wbr="1u",                           # PMOS mirror of a 1 uA bias branch
    wnc="0.3u", lnc="12u",               # vbnc diode at 1 uA (ota1's W/L halved)
    wpc="0.3u", lpc="3u",               # vbpc diode at 1 uA
    cbn=("5.2u", "5.2u"), cbp=("7u", "7u"),   # Cb 41 fF / 75 fF
    rb=("0.5u", "220u"),                # Rb about 650 kOhm
    rbp=("0.5u", "190u"),               # Rb of the PMOS gates, about 560 kOhm
    wsw="0.3u",
)


from _ota import build  # the OTA's device table, shared with the other OTA

DEVICES = build(S)
