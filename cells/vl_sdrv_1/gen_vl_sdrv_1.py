#!/usr/bin/env python3
"""Writes vl_sdrv_1.mag (and prints the CDL's MPS/MNS lines) for a given finger count of the strong pair.

vl_sdrv_1: strong (dynamic-overdrive) line driver, tapless, one 5.04 um row, magscale 1 2 (1 unit = 5 nm).
Floor plan, left to right:
  [feedback inverter MNF/MPF] [strong pair MPS/MNS, NF fingers] [NAND2 + NOR2, one diffusion chain]
- The inverter shares the pair's first source column (S0: VDD on top, VSS below).  Its gate (Y) is split:
  the p half comes down and the n half comes up to a poly pad each, joined by a Y Metal1 bar; a
  horizontal Y bar (0.32 um) joins it to every drain bar of the pair and is the Y pin's Via1 landing.
  Its drain fb (left edge) feeds a poly line `fb' that crosses the pair's middle band under the Y bars.
- The pair: NF split poly columns at the contacted pitch (0.51 um); the p halves (gate gp) hang from a
  poly strap at the top of the middle band, the n halves (gate gn) stand on a strap at its bottom.
  Drains (Y) are Metal1 bars from the n to the p contacts, sources are stubs to the rails.  The repeat
  unit is 204 units (1.02 um): [drain column, gate, source column, gate] = two p and two n fingers.
- The logic shares the pair's last source column: p chain VDD|fb|gp|A|VDD|fb|x2|A|gn (MPG2, MPG1, MPR2,
  MPR1), n chain VSS|fb|gn|A|VSS|fb|x1|A|gp (MNR2, MNR1, MNG2, MNG1), full-height gate columns fb, A,
  fb, A.  gp and gn leave the straps through poly pads at the pair's end; the A pin is the Metal1 bar
  joining the two A columns.  gp's two drains (p, first column; n, last column) would have to cross gn
  in Metal1, so gp takes one short Metal2 jumper (two Via1), kept away from the pins' landings.
usage: gen_vl_sdrv_1.py [NF] > vl_sdrv_1.mag      NF = pair fingers, even (default 8)
"""
import sys

NF = int(sys.argv[1]) if len(sys.argv) > 1 else 8
if NF < 2 or NF % 2:
    sys.exit("NF must be even and >= 2")

SITE = 96
L = {k: [] for k in ("nwell", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont",
                     "metal1", "via1", "metal2")}
labels = []  # (layer, x1, y1, x2, y2, name, portline)


def r(layer, x1, y1, x2, y2):
    assert x2 > x1 and y2 > y1, (layer, x1, y1, x2, y2)
    L[layer].append((x1, y1, x2, y2))


PORTS = {"A": "port 1 nsew signal input", "Y": "port 2 nsew signal output",
         "VDD": "port 3 nsew power bidirectional", "VSS": "port 4 nsew ground bidirectional"}


def m1(x1, y1, x2, y2, net=None):
    """Metal1 rect; rects of a port net are labelled (every pin shape carries its label)."""
    r("metal1", x1, y1, x2, y2)
    if net:
        labels.append(("metal1", x1, y1, x2, y2, net, PORTS[net]))


# ---- vertical plan (units) -------------------------------------------------------------------
N_BOT, N_TOP = 100, 300          # pair nFET fingers 1.0 um
P_BOT, P_TOP = 604, 904          # pair pFET fingers 1.5 um (NW.c: 0.31 above the well edge 504)
NC_BOT, NC_TOP = N_BOT + 14, N_TOP - 14
PC_BOT, PC_TOP = P_BOT + 14, P_TOP - 14
GN_STRAP = (314, 340)            # poly, middle band bottom (Gat.d 0.07 above the n diffusion)
FB_LINE = (440, 466)             # poly, crosses the pair under the Y bars
GP_STRAP = (564, 590)            # poly, middle band top

# ---- feedback inverter and the pair ------------------------------------------------------------
FBC = 35                         # fb contact column (left edge)
FBG = 89                         # inverter gate
S0 = 143                         # first source column of the pair, shared with the inverter
PITCH = 102                      # contacted gate pitch: 26 gate + 2 x 22 + 32 contact
def gate_x(k):                   # pair gate k = 1..NF, left edge
    return S0 + 32 + 22 + PITCH * (k - 1)
def slot_x(j):                   # pair contact column j = 0..NF (even: source, odd: drain Y)
    return S0 + PITCH * j
X = slot_x(NF)                   # last source column: shared with the logic

# inverter: n 0.3 um (top-aligned with the pair's n), p 0.45 um (bottom-aligned)
FBN = (N_TOP - 60, N_TOP)
FBP = (P_BOT, P_BOT + 90)
r("ndiff", FBC - 14, FBN[0], S0 - 14, FBN[1])
r("pdiff", FBC - 14, FBP[0], S0 - 14, FBP[1])
r("ndiffc", FBC, FBN[0] + 14, FBC + 32, FBN[1] - 14)
r("pdiffc", FBC, FBP[0] + 14, FBC + 32, FBP[1] - 14)
m1(FBC, FBN[0] + 4, FBC + 32, FBP[1] - 4)                      # fb bar
r("poly", FBC - 14, 422, FBC + 46, 482)                         # fb pad on the fb line
r("polycont", FBC, 436, FBC + 32, 468)
# inverter gate, split: n half up to a pad, p half down to a pad, each pad at Cnt.e (0.14) from the
# diffusion; the shared column S0 has shorter contacts so the Y bar between the pads keeps M1.b to its stubs
r("poly", FBG, FBN[0] - 36, FBG + 26, 314)
r("poly", FBG, 314, FBG + 60, 374)
r("polycont", FBG + 14, 328, FBG + 46, 360)
r("poly", FBG, 590, FBG + 26, FBP[1] + 36)
r("poly", FBG, 530, FBG + 60, 590)
r("polycont", FBG + 14, 544, FBG + 46, 576)
YV = (FBG + 14, FBG + 46)                                       # Y bar of the inverter gate
m1(YV[0], 318, YV[1], 586, "Y")
# Y bar across the middle band joining the inverter's gate and every drain bar of the pair (the drain
# bars are not joined otherwise): it holds the Y pin's Via1 landing (Metal2 track, y = 5 x 0.42)
m1(YV[0], 399, slot_x(NF - 1) + 32, 463, "Y")

# pair diffusion, one piece from S0 to the last source column
r("ndiff", S0 - 14, N_BOT, X + 32 + 14, N_TOP)
r("pdiff", S0 - 14, P_BOT, X + 32 + 14, P_TOP)
for j in range(NF + 1):
    x = slot_x(j)
    nt, pb = (250, 654) if j == 0 else (NC_TOP, PC_BOT)         # S0: clear of the inverter's Y bar
    r("ndiffc", x, NC_BOT, x + 32, nt)
    r("pdiffc", x, pb, x + 32, PC_TOP)
    if j % 2:
        m1(x, NC_BOT - 10, x + 32, PC_TOP + 10, "Y")            # drain bar
    else:
        m1(x, 0, x + 32, nt + 10, "VSS")                        # source stubs
        m1(x, pb - 10, x + 32, 1008, "VDD")
for k in range(1, NF + 1):
    g = gate_x(k)
    r("poly", g, GP_STRAP[0], g + 26, P_TOP + 36)               # gp half
    r("poly", g, N_BOT - 36, g + 26, GN_STRAP[1])               # gn half
r("poly", gate_x(1), GP_STRAP[0], X + 24, GP_STRAP[1])          # gp strap
r("poly", gate_x(1), GN_STRAP[0], X + 24, GN_STRAP[1])          # gn strap
r("poly", FBC - 14, FB_LINE[0], X + 60, FB_LINE[1])             # fb line, ends in the logic's first gate

# ---- logic: NAND2 (gp) + NOR2 (gn) ---------------------------------------------------------------
G1, S1, G2, S2, G3, G4, S4 = X + 60, X + 108, X + 162, X + 216, X + 270, X + 332, X + 380
END = S4 + 32 + 14
# narrow devices (MPG2/MPG1 0.5 um top-aligned, MNR2/MNR1 0.4 um bottom-aligned) between the shared
# column and S2; wide series stacks (MPR2/MPR1 1.5, MNG2/MNG1 1.0) from S2 on.  Steps 14 from gates.
r("pdiff", X + 46, P_TOP - 100, S2 - 14, P_TOP)
r("ndiff", X + 46, N_BOT, S2 - 14, N_BOT + 80)
r("pdiff", S2 - 14, P_BOT, END, P_TOP)
r("ndiff", S2 - 14, N_BOT, END, N_TOP)
for g in (G1, G2, G3, G4):
    r("poly", g, N_BOT - 36, g + 26, P_TOP + 36)                # full-height columns fb, A, fb, A
r("pdiffc", S1, P_TOP - 86, S1 + 32, P_TOP - 14)                # gp
r("ndiffc", S1, N_BOT + 14, S1 + 32, N_BOT + 66)                # gn
r("pdiffc", S2, PC_BOT, S2 + 32, PC_TOP)                        # VDD
r("ndiffc", S2, NC_BOT, S2 + 32, NC_TOP)                        # VSS
r("pdiffc", S4, PC_BOT, S4 + 32, PC_TOP)                        # gn
r("ndiffc", S4, NC_BOT, S4 + 32, NC_TOP)                        # gp
m1(S2, 0, S2 + 32, NC_TOP + 10, "VSS")
m1(S2, PC_BOT - 10, S2 + 32, 1008, "VDD")

# poly pads at the pair's end: gp (top of the band) and gn (bottom), 36 clear of G1
r("poly", X - 36, 522, X + 24, 582)
r("polycont", X - 22, 536, X + 10, 568)
r("poly", X - 36, 318, X + 24, 378)
r("polycont", X - 22, 332, X + 10, 364)
# gp: pad -> S1 (p contact); Via1 on the way up; Metal2 jumper to the n contact of S4
m1(X - 32, 536, S1 + 32, 568)
m1(S1, 536, S1 + 32, P_TOP - 4)
m1(S1 - 5, 700, S1 + 37, 758)                                   # Via1 landing 0.21 x 0.29
r("via1", S1 - 4, 709, S1 + 36, 749)
m1(S4, NC_BOT - 10, S4 + 32, NC_TOP + 10)                       # n contact of S4 (gp)
m1(S4 - 5, 171, S4 + 37, 229)                                   # Via1 landing
r("via1", S4 - 4, 180, S4 + 36, 220)
r("metal2", S1 - 13, 700, S1 + 45, 758)
r("metal2", S1 - 13, 709, S4 + 36, 749)
r("metal2", S4 - 4, 171, S4 + 36, 749)
r("metal2", S4 - 13, 171, S4 + 45, 229)
# gn: pad -> S1 (n contact) and along the band's bottom to S4, up to S4's p contact
m1(X - 32, 332, S4 + 76, 364)
m1(S1, N_BOT + 4, S1 + 32, 364)
m1(S4 + 44, 332, S4 + 76, 640)
m1(S4, 608, S4 + 76, 640)
m1(S4, PC_BOT - 10, S4 + 32, PC_TOP + 10)
# fb: the fb line ends in G1; a pad on G1 (right of it) and one on G3 (left of it), joined in Metal1
r("poly", G1, 386, G1 + 60, 446)
r("polycont", G1 + 14, 400, G1 + 46, 432)
r("poly", G3 + 26 - 60, 386, G3 + 26, 446)
r("polycont", G3 + 26 - 46, 400, G3 + 26 - 14, 432)
m1(G1 + 4, 400, G3 + 26 - 4, 432)
# A: pads on G2 and G4 (right of each), one Metal1 bar: the A pin (Via1 landing on a Metal2 track)
r("poly", G2 + 10, 482, G2 + 70, 542)
r("polycont", G2 + 24, 496, G2 + 56, 528)
r("poly", G4, 482, G4 + 60, 542)
r("polycont", G4 + 14, 496, G4 + 46, 528)
m1(G2 + 14, 475, G4 + 56, 538, "A")

# ---- row ---------------------------------------------------------------------------------------
right = max(END + 21, S4 + 76 + 18)                             # Act.b / M1.b halves at the edge
W = -(-right // SITE) * SITE
r("nwell", 0, 504, W, 1086)
m1(0, 964, W, 1052)
m1(0, -44, W, 44)
labels.insert(0, ("metal1", 0, 964, W, 1052, "VDD", "port 3 nsew power bidirectional abutment"))
labels.insert(1, ("metal1", 0, -44, W, 44, "VSS", "port 4 nsew ground bidirectional abutment"))

# A and Y Via1 landings (0.21 x 0.29 or 0.29 x 0.21) on a Metal2 track at a Metal1 track height
def landing(rect):
    x1, y1, x2, y2 = rect
    for w, h in ((42, 58), (58, 42)):
        for k in range(W // SITE):
            xc = 48 + SITE * k
            for j in range(13):
                yc = 84 * j
                if x1 <= xc - w // 2 and xc + w // 2 <= x2 and y1 <= yc - h // 2 and yc + h // 2 <= y2:
                    return xc, yc
    return None
for pin in ("A", "Y"):
    hits = [landing(lb[1:5]) for lb in labels if lb[5] == pin]
    assert any(hits), f"no Via1 landing for {pin}"

out = ["magic", "tech ihp-sg13g2", "magscale 1 2", "timestamp 0", "<< checkpaint >>",
       f"rect -100 -100 {W + 100} 1186"]
for layer in ("nwell", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont", "metal1", "via1", "metal2"):
    if L[layer]:
        out.append(f"<< {layer} >>")
        out += [f"rect {a} {b} {c} {d}" for a, b, c, d in L[layer]]
out.append("<< labels >>")
for layer, a, b, c, d, name, port in labels:
    out += [f"rlabel {layer} {a} {b} {c} {d} 0 {name}", port]
out += ["<< properties >>", "string LEFclass CORE", "string LEFsite vl_site12t", "string LEFsymmetry X Y",
        f"string FIXED_BBOX 0 0 {W} 1008", f"string MASKHINTS_PSD 0 504 {W} 972", "<< end >>"]
print("\n".join(out))
print(f"NF={NF}: width {W} units = {W / 200:.2f} um ({W // SITE} sites); "
      f"MPS w={NF * (P_TOP - P_BOT) / 200:g}u ng={NF}, MNS w={NF * (N_TOP - N_BOT) / 200:g}u ng={NF}",
      file=sys.stderr)
