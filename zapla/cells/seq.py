"""Sequential row cells: zapla_dff, a positive-edge static D flip-flop of clocked inverters.

Two diffusion stacks (schematics/zapla_dff.cdl names the devices):

    stack 1: c0(clkb) CLK c1(rails) D A c2(m1) B M2a c3(rails) M1 c4(m2)
    stack 2: c5(rails) M2b C c6(s1) Dd Q c7(rails) S1 c8(Q)

A, B, C and Dd are clocked-inverter gates whose NMOS and PMOS parts carry opposite clocks: they are
split poly (CellDraw.stack 'split'), the N part contacted on the low lane, the P part on the high
lane. A and Dd: N clkb, P CLK; B and C: N CLK, P clkb.

Metal1 in the gap: lane LO (1.68) and lane HI (2.52) hold the poly contacts and bars, a third track
MID (2.10, 0.16 wide, 0.21 from both lanes' bars, no pads) carries m1 (c2 -> M1) and s1 (c6 -> S1)
with a short jog down to the gate's contact on LO. m2 runs along HI from M2a through c4 to M2b;
Q along HI from the Q gate to c8.

The two clocks run on Metal2 inside the cell: clkb on a line at y 0.84 (over the NMOS) with stubs up
to its Via1 pads, CLK on a line at y 3.36 (over the PMOS) with stubs down. Where a split gate's
CLK part is the N one (B, C), the CLK and clkb stubs would overlap at the gate, so the N contact's
bar runs along LO to the neighbouring unsplit gate (M2a, M2b, whose own contact is on HI) and the
CLK stub comes down there.

Gate contacts next to a switching drain strap (c0, c2, c4, c6, c8) are offset from it so their Metal1
keeps M1.b (and a Via1 pad, 0.29 wide, keeps M1.b too); the 'gap' between series gates is the room
for two poly pads side by side (Gat.b) and two Metal2 stubs side by side (Mn.b).
"""
from zapla import tech as T
from zapla.cells.draw import CellDraw, DesignError
from zapla.cells.logic import HH, M1B
from zapla.tech import rule

CH = rule("Cnt.a") / 2                                   # 0.08
V1H = rule("V1.a") / 2                                   # 0.095
V1_M1X = V1H + rule("V1.c1")                             # 0.145: Metal1 past Via1 along a lane
M2_HW = rule("Mn.a") / 2                                 # 0.10: Metal2 stub / line half width
V1_M2Y = V1H + rule("Vn.c1")                             # 0.145: Metal2 past Via1 at a stub's end
PAD = rule("Cnt.d") * 2 + rule("Cnt.a")                  # 0.30 poly pad
MID = 2.10                                               # third gap track (docs/template.md)
MID_HW = rule("M1.a") / 2
CLKB_Y = 2 * T.TRACK                                     # 0.84: clkb Metal2 line
CLK_Y = 8 * T.TRACK                                      # 3.36: CLK Metal2 line
# Offsets of a gate's contact from the gate's centre (positive: right)
OFF_CONT = round(M1B + CH - (rule("Gat.a") / 2 + rule("Cnt.f")), 3)   # 0.085: Cont M1 keeps M1.b from a strap
OFF_VIA = round(M1B + V1_M1X - (rule("Gat.a") / 2 + rule("Cnt.f")), 3)  # 0.15: Via1 pad keeps M1.b
# series-gate gaps beyond Gat.b: two pads, or a pad and a Via1/Metal2 stub pair, side by side
GAP = 0.25


def _r(v: float) -> float:
    return round(v, 3)


class _Dff:
    def __init__(self, c: CellDraw):
        self.c = c

    def m1(self, x1, y1, x2, y2):
        self.c.rect("Metal1", x1, y1, x2, y2)

    def lane_box(self, x1, x2, lane):
        self.m1(x1, lane - HH, x2, lane + HH)

    def contact(self, x, lane):
        """Poly contact at (x, lane) with its Metal1 (0.16 x 0.26)."""
        self.c.poly_contact(x, lane)
        self.lane_box(x - CH, x + CH, lane)

    def via(self, x, lane, left=0.0, right=0.0):
        """Via1 on a lane: Metal1 pad 0.29 wide (V1.c1 along the lane), widened left/right for
        M1.d where the pad stands alone."""
        self.c.rect("Via1", x - V1H, lane - V1H, x + V1H, lane + V1H)
        self.lane_box(x - V1_M1X - left, x + V1_M1X + right, lane)

    def m2_stub(self, x, y_line, lane):
        """Metal2 from the clock line at y_line to a Via1 at (x, lane)."""
        y_end = lane + V1_M2Y if lane > y_line else lane - V1_M2Y
        self.c.rect("Metal2", x - M2_HW, y_line, x + M2_HW, y_end)


def dff(name: str, width: float, wn: float = 0.40, wp: float = 0.60,
        wn_out: float = 0.74, wp_out: float = 1.12) -> CellDraw:
    split = {"split": True}
    gap = {"gap": GAP}
    s1_items = [("c", 0, "out"), ("g", wn, wp), ("c", 0), ("g", wn, wp),
                ("g", wn, wp, rule("Gat.a"), {**split, **gap}), ("c", 0, "out"),
                ("g", wn, wp, rule("Gat.a"), split), ("g", wn, wp, rule("Gat.a"), gap), ("c", 0),
                ("g", wn, wp), ("c", 0, "out")]
    # c7 sits 0.03 further from Q's gate: the output inverter's taller Activ steps up Gat.d from
    # Q's gate and the Cont keep Cnt.c inside the step
    s2_items = [("c", 0), ("g", wn, wp), ("g", wn, wp, rule("Gat.a"), {**split, **gap}),
                ("c", 0, "out"), ("g", wn, wp, rule("Gat.a"), split),
                ("g", wn, wp, rule("Gat.a"), gap), ("c", 0.03), ("g", wn_out, wp_out), ("c", 0, "out")]
    l1 = _stack_len_opts(s1_items)
    l2 = _stack_len_opts(s2_items)
    length = l1 + rule("Act.b") + l2
    c = CellDraw(name, width)
    x0 = _r(round(((width - length) / 2) / T.GRID) * T.GRID)
    if x0 < T.EDGE_ACT - 1e-9:
        raise DesignError(f"{name}: stacks of {length:.3f} um do not fit {width} um")
    cols1, gates1 = c.stack(x0, s1_items)
    cols2, gates2 = c.stack(_r(x0 + l1 + rule("Act.b")), s2_items)
    c0, c1, c2, c3, c4 = cols1
    g_clk, g_d, g_a, g_b, g_m2a, g_m1 = gates1
    c5, c6, c7, c8 = cols2
    g_m2b, g_c, g_dd, g_q, g_s1 = gates2
    d = _Dff(c)

    # supplies and drain straps
    for col in (c1, c3, c5, c7):
        c.to_rail(col, "n")
        c.to_rail(col, "p")
    for col in (c0, c2, c4, c6):
        d.m1(col.x1, col.strap["n"][0], col.x2, col.strap["p"][1])
    c.pin("Q", c8.x1, c8.strap["n"][0], c8.x2, c8.strap["p"][1])

    # clkb: c0's strap down to a Via1 on the clkb Metal2 line
    d.m1(c0.x1, CLKB_Y - V1_M1X, c0.x2, c0.strap["n"][1])
    d.m1(c0.xc - V1H - rule("V1.c"), CLKB_Y - V1_M1X, c0.xc + V1H + rule("V1.c"), CLKB_Y + V1_M1X)
    c.rect("Via1", c0.xc - V1H, CLKB_Y - V1H, c0.xc + V1H, CLKB_Y + V1H)

    # CLK: the clock inverter's contact on HI right of clkb's strap; the pin bar carries a Via1
    # to the CLK Metal2 line
    xk = _r(g_clk.xc + OFF_CONT)
    xkv = _r(g_clk.xc + 0.20)
    c.poly_contact(xk, T.LANE_HI)
    c.pin("CLK", _r(c0.x2 + M1B), T.LANE_HI - HH, _r(xkv + V1_M1X + 0.055), T.LANE_HI + HH)
    c.rect("Via1", xkv - V1H, T.LANE_HI - V1H, xkv + V1H, T.LANE_HI + V1H)

    # D: contact on LO left of D's gate centre, pin bar from clkb's strap
    xd = _r(g_d.xc - OFF_CONT)
    c.poly_contact(xd, T.LANE_LO)
    c.pin("D", _r(c0.x2 + M1B), T.LANE_LO - HH, xd + CH, T.LANE_LO + HH)

    # A (N clkb on LO, P CLK on HI), offset left of m1's strap; both stubs at its contact
    xa = _r(g_a.xc - OFF_VIA)
    for lane in (T.LANE_LO, T.LANE_HI):
        c.poly_contact(xa, lane)
        d.via(xa, lane, left=0.06)
    # B (N CLK on LO, P clkb on HI), offset right of m1's strap; N's bar runs to M2a's x
    xb = _r(g_b.xc + OFF_VIA)
    c.poly_contact(xb, T.LANE_HI)
    d.via(xb, T.LANE_HI, right=0.06)
    c.poly_contact(xb, T.LANE_LO)
    d.via(g_m2a.xc, T.LANE_LO)
    d.lane_box(xb - CH, g_m2a.xc, T.LANE_LO)
    # m2: M2a's contact on HI (right of its gate), bar through c4 to M2b's contact (left of its gate)
    xm2a = _r(g_m2a.xc + OFF_CONT)
    xm2b = _r(g_m2b.xc - OFF_CONT)
    c.poly_contact(xm2a, T.LANE_HI)
    c.poly_contact(xm2b, T.LANE_HI)
    d.lane_box(xm2a - CH, xm2b + CH, T.LANE_HI)
    # m1: c2 along MID to M1's contact on LO (left of m2's strap)
    xm1 = _r(g_m1.xc - OFF_CONT)
    d.contact(xm1, T.LANE_LO)
    d.m1(c2.x1, MID - MID_HW, xm1 + CH, MID + MID_HW)
    d.m1(xm1 - CH, T.LANE_LO, xm1 + CH, MID + MID_HW)
    # C (N CLK on LO, P clkb on HI), offset left of s1's strap; N's bar runs to M2b's x
    xc = _r(g_c.xc - OFF_VIA)
    c.poly_contact(xc, T.LANE_HI)
    d.via(xc, T.LANE_HI, left=0.06)
    c.poly_contact(xc, T.LANE_LO)
    d.via(g_m2b.xc, T.LANE_LO)
    d.lane_box(g_m2b.xc, xc + CH, T.LANE_LO)
    # Dd (N clkb on LO, P CLK on HI), offset right of s1's strap; both stubs at its contact
    xdd = _r(g_dd.xc + OFF_VIA)
    for lane in (T.LANE_LO, T.LANE_HI):
        c.poly_contact(xdd, lane)
        d.via(xdd, lane, right=0.06)
    # Q feedback: Q gate's contact on HI right of its gate, bar to Q's strap
    xq = _r(g_q.xc + OFF_CONT)
    c.poly_contact(xq, T.LANE_HI)
    d.lane_box(xq - CH, c8.x2, T.LANE_HI)
    # s1: c6 along MID to the output inverter's contact on LO (left of Q's strap)
    xs1 = _r(g_s1.xc - OFF_CONT)
    d.contact(xs1, T.LANE_LO)
    d.m1(c6.x1, MID - MID_HW, xs1 + CH, MID + MID_HW)
    d.m1(xs1 - CH, T.LANE_LO, xs1 + CH, MID + MID_HW)

    # Metal2 clocks
    clkb_stubs = [(xa, T.LANE_LO), (xb, T.LANE_HI), (xc, T.LANE_HI), (xdd, T.LANE_LO)]
    clk_stubs = [(xkv, T.LANE_HI), (xa, T.LANE_HI), (g_m2a.xc, T.LANE_LO), (g_m2b.xc, T.LANE_LO),
                 (xdd, T.LANE_HI)]
    c.rect("Metal2", c0.xc - V1_M1X, CLKB_Y - M2_HW, xdd + M2_HW, CLKB_Y + M2_HW)
    c.rect("Metal2", xkv - M2_HW, CLK_Y - M2_HW, xdd + M2_HW, CLK_Y + M2_HW)
    for x, lane in clkb_stubs:
        d.m2_stub(x, CLKB_Y, lane)
    for x, lane in clk_stubs:
        d.m2_stub(x, CLK_Y, lane)
    return c


def _stack_len_opts(items) -> float:
    """Activ length of a stack, with the 'gap' option of gate items (as CellDraw.stack)."""
    n, prev = 0.0, None
    for it in items:
        if it[0] == "c":
            n += (rule("Cnt.c") if prev is None else rule("Cnt.f") + it[1]) + rule("Cnt.a")
        else:
            opts = it[4] if len(it) > 4 else {}
            n += (rule("Cnt.f") if prev == "c" else rule("Gat.b") + opts.get("gap", 0)) + \
                (it[3] if len(it) > 3 else rule("Gat.a"))
        prev = it[0]
    return round(n + rule("Cnt.c"), 3)
