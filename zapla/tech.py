"""SG13G2 layers, the design rules zapla draws to, and the 5.04 um row template.

Every rule value is taken from the kit's DRC deck (written here, not read at run time)
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json and
docs/*_rules.md); the rule name travels with the value so an error can say which rule it broke.
Coordinates are in um; the layout database unit is 1 nm and every edge sits on the 5 nm grid.
The template numbers are explained, rule by rule, in docs/template.md.
"""
from dataclasses import dataclass

# --- layers: kit name -> (GDS layer, datatype) ------------------------------------------------
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "prBoundary": (189, 4),
}

# The layers the XOR check compares: what makes a cell a cell.
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")

DBU = 0.001   # um per database unit
GRID = 0.005  # manufacturing grid, um


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    what: str


RULES = {r.name: r for r in [
    Rule("Act.a", 0.15, "min Activ width"),
    Rule("Act.b", 0.21, "min Activ space"),
    Rule("Gat.a", 0.13, "min GatPoly width (1.2 V channel length)"),
    Rule("Gat.b", 0.18, "min GatPoly space"),
    Rule("Gat.c", 0.18, "min GatPoly end cap over Activ"),
    Rule("Gat.d", 0.07, "min GatPoly space to Activ"),
    Rule("Cnt.a", 0.16, "Cont width (exact)"),
    Rule("Cnt.b", 0.18, "min Cont space"),
    Rule("Cnt.c", 0.07, "min Activ enclosure of Cont"),
    Rule("Cnt.d", 0.07, "min GatPoly enclosure of Cont"),
    Rule("Cnt.e", 0.14, "min Cont on GatPoly space to Activ"),
    Rule("Cnt.f", 0.11, "min Cont on Activ space to GatPoly"),
    Rule("Cnt.g1", 0.09, "min pSD space to Cont on nSD-Activ"),
    Rule("Cnt.g2", 0.09, "min pSD overlap of Cont on pSD-Activ"),
    Rule("M1.a", 0.16, "min Metal1 width"),
    Rule("M1.b", 0.18, "min Metal1 space"),
    Rule("M1.c1", 0.05, "min Metal1 end-cap enclosure of Cont"),
    Rule("M1.d", 0.09, "min Metal1 area (um2)"),
    Rule("M1.e", 0.22, "min Metal1 space next to a line wider than 0.3 um"),
    Rule("V1.a", 0.19, "Via1 width (exact)"),
    Rule("V1.b", 0.22, "min Via1 space"),
    Rule("V1.c", 0.01, "min Metal1 enclosure of Via1"),
    Rule("V1.c1", 0.05, "min Metal1 enclosure of Via1 on two opposite sides"),
    Rule("Vn.a", 0.19, "Via2..Via4 width (exact)"),
    Rule("Vn.b", 0.22, "min Via2..Via4 space"),
    Rule("Vn.c1", 0.05, "min Metaln enclosure of a Via on two opposite sides"),
    Rule("Mn.a", 0.20, "min Metal2..Metal5 width"),
    Rule("Mn.b", 0.21, "min Metal2..Metal5 space"),
    Rule("Mn.c", 0.005, "min Metaln enclosure of Via(n-1) and Via(n)"),
    Rule("Mn.d", 0.144, "min Metal2..Metal5 area (um2)"),
    Rule("NW.c", 0.31, "min NWell enclosure of P+Activ"),
    Rule("NW.d", 0.31, "min NWell space to N+Activ"),
    Rule("NW.e", 0.24, "min NWell enclosure of an N+ NWell tie"),
    Rule("NW.f", 0.24, "min NWell space to a P+ substrate tie"),
    Rule("pSD.a", 0.31, "min pSD width"),
    Rule("pSD.c", 0.18, "min pSD enclosure of P+Activ in NWell"),
    Rule("pSD.c1", 0.03, "min pSD enclosure of P+Activ in PWell"),
    Rule("pSD.d", 0.18, "min pSD space to N+Activ in PWell"),
    Rule("pSD.d1", 0.03, "min pSD space to N+Activ in NWell"),
    Rule("pSD.i", 0.30, "min pSD enclosure of a PFET gate"),
    Rule("pSD.j", 0.30, "min pSD space to an NFET gate"),
    Rule("LU.a", 20.0, "max distance of P+Activ in NWell to an NWell tie"),
    Rule("LU.b", 20.0, "max distance of N+Activ in PWell to a substrate tie"),
]}


def rule(name: str) -> float:
    return RULES[name].value


# --- the row template (um, cell coordinates; y = 0 is the VSS rail centre) --------------------
SITE_W = 0.48            # placement site width = vertical (Metal2) track pitch
TRACK = 0.42             # horizontal track pitch
TRACKS = 12
ROW_H = TRACK * TRACKS   # 5.04

RAIL_HW = 0.22           # rail half width: Metal1 rail is 0.44 um, centred on tracks 0 and 12
TIE_HW = 0.15            # rail tie strip Activ half width: Cnt.a + 2 Cnt.c = 0.30
PTAP_PSD_HW = 0.18       # pSD over the VSS tie strip: TIE_HW + pSD.c1 (0.03); 0.36 >= pSD.a
PTAP_PSD_SIDE = 0.03     # that pSD past the cell sides: pSD.c1, so a row's end is enclosed too

NMOS_Y0 = 0.48           # lowest NMOS Activ: pSD (0.18) + pSD.j (0.30)
WELL_Y = 2.31            # NWell and PMOS pSD lower edge (NW.d / NW.c / pSD.i / pSD.j all met, docs)
PMOS_Y1 = 4.56           # highest PMOS Activ: PSD_Y1 - pSD.i
PSD_Y1 = 4.86            # PMOS pSD upper edge: VDD tie Cont (4.96) - Cnt.g1, tie Activ (4.89) - pSD.d1
NWELL_Y1 = ROW_H + TIE_HW + 0.24   # 5.43: NW.e over the VDD tie strip
NWELL_SIDE = 0.24        # NWell past the cell sides: NW.e over the tie strips that reach the edge

EDGE_ACT = 0.18          # Activ of a transistor to the cell side: pSD.c (P side), >= Act.b / 2
EDGE_POLY = 0.09         # GatPoly to the cell side: Gat.b / 2
EDGE_M1 = 0.09           # Metal1 (not rails) to the cell side: M1.b / 2
EDGE_GATE = 0.30         # PFET gate to the cell side, pSD ending at the side: pSD.i

# Horizontal Metal1 lanes through the gap between NMOS and PMOS, on tracks 4 and 6. Poly contacts
# sit on them; lanes two tracks apart keep poly pads Gat.b apart (one track apart they are not).
LANE_LO = 4 * TRACK      # 1.68
LANE_HI = 6 * TRACK      # 2.52
LANE_HH = 0.13           # half height of a lane bar: Cont 0.08 + M1.c1 0.05

# Transistors hug the gap: NMOS Activ is top-aligned, PMOS Activ bottom-aligned, so output straps
# and gate poly (switched capacitance) are as short as the lanes allow, and the long straps are the
# supply ones, which switch nothing.
NMOS_Y1 = 1.46           # NMOS Activ top: LANE_LO - 0.08 - Cnt.e (0.14)
PMOS_Y0 = 2.74           # PMOS Activ bottom: LANE_HI + 0.08 + Cnt.e
# Cont in the zones stay where their straps keep M1.b from a lane bar that crosses above them:
NCONT_Y1 = 1.32          # top of the highest NMOS Cont: LANE_LO - LANE_HH - M1.b - M1.c1
PCONT_Y0 = 2.88          # bottom of the lowest PMOS Cont: LANE_HI + LANE_HH + M1.b + M1.c1

LIB = "zapla"


def on_grid(v: float) -> bool:
    return abs(round(v / GRID) * GRID - v) < 1e-9


def site_multiple(width: float) -> bool:
    n = round(width / SITE_W)
    return n >= 1 and abs(n * SITE_W - width) < 1e-9
