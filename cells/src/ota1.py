"""ota1: single-stage class AB folded-cascode OTA of integ1 (notad2).
PMOS input pair M1 (inp) / M2 (inn) from a 44 uA tail; NMOS folding sinks at fa / fb made of a
class AB source (MNA/MNB, gate floating on Cb in p2) and a CMFB device (MCA/MCB, gate vcmfb);
NMOS cascodes, PMOS cascodes and PMOS output sources (MPA/MPB, class AB, floating gates too).
Side a: M1 (gate inp) drives fa and outn. inp up lowers outn, so inp couples through CbNA/CbPA to
the gates of side a's NMOS sink (more pull-down) and PMOS source (less pull-up); inn likewise on
side b. Each coupled gate is refreshed to its bias through Rb (rhigh, 296 / 250 kOhm) in series
with a switch closed only in p1 (rf = p1 for the NMOS switches, rfb = p1b for the PMOS ones), so
the gates float on Cb through p2 (design review R1).
Bias from the ib pin: ib is a diode-connected PMOS (4 uA sunk by the bias cell); branches of 2 uA
make vbn (NMOS sink gate level), vbcm (diode replica of the CMFB device: the nominal vcmfb level),
vbnc (NMOS cascode gate) and vbpc (PMOS cascode gate). Unit devices are J = 1 uA/um (PMOS 4u/2u at
4 uA) and J = 2 uA/um (NMOS 1u/2u at 2 uA); multiples set the ratios.
Quiescent current (design): tail 44 + two output branches 20 + ib 4 + four bias branches 8 = 96 uA;
measured (tt .op, separate supply): 103.8 uA, the tail mirror giving 47.7 uA and the outputs 21.4 uA.
Measured (ota_dc deck, tt .op): input pair gm 350 uS at 23.8 uA (Cgg 97 fF); NMOS sink gm 139 uS, Cgg
55 fF, with Cb = 120 fF an estimated coupling Cb/(Cb+Cgg) of 0.68: about 95 uS, 0.27 of the input's gm;
PMOS source gm 106 uS, Cgg 130 fF, Cb = 152 fF, coupling 0.54: about 57 uS (0.16). Rb*(Cb+Cgg): about 52 ns
(NMOS) and 70 ns (PMOS) at tt, 0.55 and 0.74 of the p1 width."""
PORTS = {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "vcmfb": "in", "vbcm": "out",
         "ib": "inout", "rf": "in", "rfb": "in", "vdda": "inout", "vss": "inout"}

# sizes (ota2.py holds the same table with its own numbers)
S = dict(
    pu="4u", pl="2u",          # PMOS current unit: 4 uA at J = 1 uA/um, L = 2u (ro, matching)
    nu="1u", nl="2u",          # NMOS current unit: 2 uA at J = 2 uA/um, L = 2u
    m_tail=11, m_ps=5, m_ns=10, m_cm=11,
    win="80u", lin="0.5u", ngin=8,      # input pair: 22 uA each at 0.28 uA/um, gm/Id about 15
    wcn="20u", lcn="1u", ngcn=2,        # NMOS cascode 20 uA, J = 1 uA/um
    wcp="20u", lcp="1u", ngcp=2,        # PMOS cascode 20 uA
    wbr="2u",                           # PMOS mirror of a 2 uA bias branch
    wnc="0.3u", lnc="6u",               # vbnc diode: small W/L for about 1.35 V at 2 uA
    wpc="0.4u", lpc="2u",               # vbpc diode: small W/L for about VDDA - 1.35 V
    cbn=("8.9u", "8.9u"), cbp=("10u", "10u"),   # Cb 120 fF / 152 fF to the NMOS / PMOS source gates
    rb=("0.5u", "100u"),                # Rb of the NMOS gates, about 296 kOhm
    rbp=("0.5u", "85u"),                # Rb of the PMOS gates, about 250 kOhm
    wsw="0.3u",
)


from _ota import build  # the OTA's device table, shared with the other OTA

DEVICES = build(S)
