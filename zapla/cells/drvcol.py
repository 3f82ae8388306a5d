"""The PLA's product-line drivers as array tiles, pitch-matched to the planes' 0.84 um rows.

One tile, zapla_drv (conditional evaluation) or zapla_drv_blair, holds the drivers of two product
lines, the rows k (even, lower) and k + 1 (upper) of the planes: 1.68 um tall, repeated upward by
translation. docs/array.md (Driver column) says why a pair and not one row: a product line's own
gates (a, an, cut) are short vertical poly whose end cap and poly contact need more than the
0.84 um of one row, so each line's devices take the full 1.68 um in their own half of the tile.

    x: [MD column][line A: N zone | P zone][line B: P zone | N zone][exit]
        MD: the pre-discharge NMOS of both lines on one vertical CLK poly line, its source the
            AND plane's edge ground strip, its drains the product lines a (Metal1 from the plane)
        A : line k's driver, B: line k+1's, drawn as A mirrored about the tile's middle, so the
            two P zones share one NWell that runs through the column
        exit: via stacks that bring c down to Metal1 at the OR plane's c pads

- Column-wide gates run as continuous vertical GatPoly (CLK, the delayed clock clkd), supplies
  as continuous vertical Activ strips (N+ VSS, P+ VDD) under Metal1 straps: each device's source
  is a strip, so the tile has no rails, and strips, straps and poly lines join by abutment.
- Each line's own gates are stubs with a poly contact above or below their Activ.
- Wiring: Metal1 on the terminals and the straps; Via1 and a Metal2 drop from every terminal to
  its net's Metal3 track (four tracks per line); Metal4 for the two nets that cross the other
  half (a of line B from the MD column, c of line A to the exit).

The circuit is the row cells' (schematics/zapla_pdrv.cdl, zapla_condeval.cdl, zapla_ifc.cdl) less
zapla_condeval's inverter, which one cell of the column shares (clkd comes in ready), with the
sizes of schematics/zapla_drv.cdl. The LVS netlist of a column comes from that schematic, never
from this layout.
"""
import math
from dataclasses import dataclass, field

import klayout.db as db

from zapla import tech as T
from zapla.cells.array import ROW_H
from zapla.cells.draw import DesignError
from zapla.tech import rule

PAIR_H = 2 * ROW_H                     # 1.68
CNT = rule("Cnt.a")                    # 0.16
G = rule("Gat.a")                      # 0.13
CF = rule("Cnt.f")                     # 0.11
CC = rule("Cnt.c")                     # 0.07
GB = rule("Gat.b")                     # 0.18
GD = rule("Gat.d")                     # 0.07
CAP = rule("Gat.c")                    # 0.18
PAD = CNT + 2 * rule("Cnt.d")          # 0.30: a poly contact's GatPoly
STRIP = CNT + 2 * CC                   # 0.30: a supply strip's Activ
V1H = rule("V1.a") / 2
M1V = (0.31, 0.30)                     # Metal1 on a poly contact with a Via1: V1.c1, M1.d (0.09 um2)
STRAP = 0.20                           # Metal2 over a supply strip
M1_LAND = 0.43                         # a 0.21 um wide Metal1 landing of M1.d's area (0.09 um2)
MN_B = rule("Mn.b")
M1_B = rule("M1.b")
WIRE = rule("Mn.a")


@dataclass
class El:
    kind: str                          # d (contacted diffusion), u (series diffusion), g (stub
    net: str = ""                      # gate), L (column poly line), s (supply strip)
    pad: str = ""                      # stubs: "up" or "down", where the poly contact sits
    shift: float = 0.0                 # stubs: pad centre offset along x from the gate's centre
    extra: float = 0.0                 # d / u: room added beyond the rules
    x1: float = 0.0
    x2: float = 0.0


@dataclass
class Block:
    """Devices on either side of one supply strip (or a plain island without one)."""
    left: list
    strip: str | None
    right: list
    wl: float = 0.0
    wr: float = 0.0
    yl: float = 0.0                    # Activ bottom of each side
    yr: float = 0.0


@dataclass
class Term:
    net: str
    x: float
    y: float                           # where the Via1 goes (the terminal's Metal1 is drawn)


@dataclass
class Half:
    """One line's driver: blocks of the N zone, then of the P zone, in the half's own x."""
    n_blocks: list
    p_blocks: list
    terms: list = field(default_factory=list)
    width: float = 0.0


def _span(e: El, prev: str | None, nxt: str | None) -> float:
    """x room of a diffusion element between its neighbours (g/L gates, s strips, or an end)."""
    if e.kind == "u":
        return GB + e.extra
    if e.kind == "d":
        left = CC if prev is None else CF
        right = CC if nxt is None else CF
        return left + CNT + right + e.extra
    raise AssertionError(e.kind)


def _place(seq: list, x: float) -> float:
    """Set x1/x2 of the elements of one side of a block, left to right, from x; return the end."""
    for i, e in enumerate(seq):
        if e.kind in "gL":
            e.x1, e.x2 = x, round(x + G, 3)
        else:
            prev = seq[i - 1].kind if i > 0 else None
            nxt = seq[i + 1].kind if i + 1 < len(seq) else None
            e.x1, e.x2 = x, round(x + _span(e, prev, nxt), 3)
        x = e.x2
    return x


class Pen:
    """Boxes into one cell in tile coordinates; a half is drawn in its own x, placed at x0 and
    mirrored about its own width for line B."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        self.ly, self.cell = ly, cell
        self.x0, self.w, self.mirror = 0.0, 0.0, False

    def at(self, x0: float, w: float, mirror: bool) -> "Pen":
        p = Pen(self.ly, self.cell)
        p.x0, p.w, p.mirror = x0, w, mirror
        return p

    def x(self, x: float) -> float:
        return round(self.x0 + (self.w - x if self.mirror else x), 4)

    def box(self, layer: str, x1, y1, x2, y2) -> None:
        a, b = sorted((self.x(x1), self.x(x2)))
        y1, y2 = sorted((y1, y2))
        for v in (a, b, y1, y2):
            if not T.on_grid(round(v, 4)):
                raise DesignError(f"{self.cell.name}: {layer} edge {v:.4f} is off the {T.GRID} um grid")
        self.cell.shapes(self.ly.layer(*T.LAYERS[layer])).insert(
            db.Box(round(a / T.DBU), round(y1 / T.DBU), round(b / T.DBU), round(y2 / T.DBU)))

    def cont(self, xc, yc) -> None:
        self.box("Cont", xc - CNT / 2, yc - CNT / 2, xc + CNT / 2, yc + CNT / 2)

    def via(self, n: int, xc, yc) -> None:
        self.box(f"Via{n}", xc - V1H, yc - V1H, xc + V1H, yc + V1H)


def contact_ys(y0: float, y1: float) -> list[float]:
    span = y1 - y0 - 2 * CC
    if span < CNT - 1e-9:
        raise DesignError(f"Activ {y1 - y0:.2f} um tall holds no Cont")
    pitch = CNT + rule("Cnt.b")
    n = int((span - CNT) / pitch + 1e-9) + 1
    first = (y0 + y1) / 2 - (n - 1) * pitch / 2
    g = T.GRID
    lo = math.ceil(round((y0 + CC + CNT / 2) / g, 6)) * g          # on the grid, inside the Activ
    first = max(lo, math.floor(round(first / g, 6)) * g)
    return [round(first + i * pitch, 3) for i in range(n)]


# --- one line's driver -------------------------------------------------------------------------
def half_spec(blair: bool) -> Half:
    """The devices of one line's driver, as blocks along x (docs/array.md, Driver column).

    N zone: MN1 (clkd line) and MN2 (a) on a VSS strip, both draining cut; N0 (a -> an) and
    N1 (an -> c) on a second one. P zone: MP2 (a) in series with MP1 (clkd line) from a VDD
    strip to cut, and MPC (CLK line) in series with MPX (cut) from it to a; P0 (a -> an) and
    P1 (an -> c) on a second VDD strip. Blair: MPC alone from its strip to a, no NOR, no MPX.
    Widths from schematics/zapla_drv.cdl (W_* below)."""
    # every a contact below its Activ, every an and cut contact above (the wiring's order)
    ifc_n = Block([El("d", "an"), El("g", "a", "down")], "VSS",
                  [El("g", "an", "up"), El("d", "c")], W["N0"], W["N1"])
    ifc_p = Block([El("d", "an"), El("g", "a", "down")], "VDD",
                  [El("g", "an", "up"), El("d", "c")], W["P0"], W["P1"])
    if blair:
        pull = Block([], "VDD", [El("L", "CLK"), El("d", "a")], 0.0, W["MPC_B"])
        return Half([ifc_n], [pull, ifc_p])
    nor_n = Block([El("d", "cut"), El("L", "clkd")], "VSS",
                  [El("g", "a", "down"), El("d", "cut")], W["MN1"], W["MN2"])
    pull = Block([El("d", "cut"), El("g", "a", "down"), El("u"), El("L", "clkd")], "VDD",
                 [El("L", "CLK"), El("u"), El("g", "cut", "up"), El("d", "a")], W["MP1"], W["MPC"])
    return Half([nor_n, ifc_n], [pull, ifc_p])


# device widths (um, L 0.13): schematics/zapla_drv.cdl and zapla_drv_blair.cdl state the same
# MPC/MPX as wide as MPX's poly contact above it allows under the next tile's a bar (0.835);
# MP1/MP2 (only cut's rise, which ends the short-circuit current, hangs on them) and P0 (a's
# fall, outside the critical path) small, so a carries little beyond its pull-downs: the
# critical-path bench (make array) puts conditional evaluation at +9.9 % over Blair at tt with
# these, +12.6 % with MPC 0.80, MP1 0.95, P0 0.60
W = {"MD": 0.40, "MN1": 0.40, "MN2": 0.40, "N0": 0.40, "N1": 0.50, "MP1": 0.50, "MPC": 0.83,
     "P0": 0.40, "P1": 0.75, "MPC_B": 0.40}

ACT_B = rule("Act.b")
WELL_GAP = rule("NW.d") + rule("NW.c")        # N+ Activ to NWell to P+ Activ: 0.62
OVERHANG = (PAD - G) / 2                      # 0.085: a poly contact past its stub on each side
# a drop (0.20) beside a strip's strap (0.20) needs its centre 0.41 from the strip's centre; a
# contact with no overhang has it at 0.37 (strip half 0.15, Gat.d, half its 0.30)
STRAP_KEEP = 0.04


def _pad_shift(seq: list, i: int, strip_left: bool, strip_right: bool) -> float:
    """Where a stub's poly contact sits along x: centred, unless a strip (Gat.d, Cnt.e) or a
    column line beyond a series diffusion (Gat.b) stands too close on one side."""
    e = seq[i]
    push = 0.0
    left = seq[i - 1] if i > 0 else None
    right = seq[i + 1] if i + 1 < len(seq) else None
    # beside a strip: no overhang at all, and a drop from it (all but a's) keeps Mn.b from the
    # strip's Metal2 strap
    strap = 0.0 if e.net == "a" else STRAP_KEEP
    if left is None and strip_left or (left is not None and left.kind == "u" and i > 1 and seq[i - 2].kind == "L"):
        room = -strap if left is None else left.x2 - left.x1 - GB
        push += max(0.0, OVERHANG - room)
    if right is None and strip_right or (right is not None and right.kind == "u" and i + 2 < len(seq) and seq[i + 2].kind == "L"):
        room = -strap if right is None else right.x2 - right.x1 - GB
        push -= max(0.0, OVERHANG - room)
    return round(push + e.shift, 3)


Y_B = 0.40                                    # every island's Activ bottom in the tile
Y_A = round(Y_B - GD - PAD / 2, 3)            # the a bar: through the a gates' poly contacts
A_BAR_KEEP = round(Y_A + CNT / 2 + M1_B + rule("M1.c1"), 3)   # lowest Cont bottom above the bar


def layout_half(h: Half) -> Half:
    """Place the blocks of h along x from 0 (N zone, the well gap, P zone), every Activ from
    Y_B up. Sets every element's x; returns h."""
    x = 0.0
    h.zones = {}
    for zone, blocks in (("n", h.n_blocks), ("p", h.p_blocks)):
        if zone == "p":
            x = round(x + WELL_GAP, 3)
        z0 = x
        for bi, b in enumerate(blocks):
            if bi:
                x = round(x + ACT_B, 3)
            x = _place(b.left, x)
            if b.strip:
                b.sx1 = round(x + (GD if b.left else 0.0), 3)
                b.sx2 = round(b.sx1 + STRIP, 3)
                x = round(b.sx2 + (GD if b.right else 0.0), 3)
            x = _place(b.right, x)
            b.yl = b.yr = Y_B
        h.zones[zone] = (z0, x)
    h.width = x
    return h


def draw_half(pen: Pen, h: Half) -> list[Term]:
    """Draw h's devices, the strips' straps (Metal2) and the a bar (Metal1) with pen; return
    the terminals that still need a drop to a Metal3 track (cut, an, c) in the half's own x.
    h.metal1 / h.metal2: (net, box) drawn, for the wiring's checks; h.a_x: x of a's contacts."""
    terms, h.metal1, h.metal2, h.a_x = [], [], [], []
    for b in h.n_blocks + h.p_blocks:
        if b.strip:
            pen.box("Activ", b.sx1, 0, b.sx2, PAIR_H)
            xc = round((b.sx1 + b.sx2) / 2, 3)
            # Cont where the islands beside it are, their Metal1 M1.b above the a bar
            w = min(v for v in (b.wl, b.wr) if v)
            lo = max(Y_B, A_BAR_KEEP - CC)
            ys = contact_ys(lo, Y_B + w)
            for yc in ys:
                pen.cont(xc, yc)
            y1 = round(ys[0] - CNT / 2 - rule("M1.c1"), 3)
            m1 = (xc - 0.105, y1, xc + 0.105, max(ys[-1] + CNT / 2 + rule("M1.c1"), round(y1 + M1_LAND, 3)))
            yv = round(y1 + 0.145, 3)
            pen.box("Metal1", *m1)
            h.metal1.append((b.strip, m1))
            pen.via(1, xc, yv)
            strap = (xc - STRAP / 2, 0, xc + STRAP / 2, PAIR_H)
            pen.box("Metal2", *strap)
            h.metal2.append((b.strip, strap))
        for side, seq, w, y0 in (("l", b.left, b.wl, b.yl), ("r", b.right, b.wr, b.yr)):
            if not seq:
                continue
            a1 = seq[0].x1
            a2 = (b.sx1 + STRIP / 2) if (side == "l" and b.strip) else seq[-1].x2
            if side == "r" and b.strip:
                a1 = b.sx2 - STRIP / 2
            pen.box("Activ", a1, y0, a2, y0 + w)
            for i, e in enumerate(seq):
                if e.kind == "L":
                    pen.box("GatPoly", e.x1, 0, e.x2, PAIR_H)
                elif e.kind == "g":
                    shift = _pad_shift(seq, i, side == "r" and bool(b.strip) and i == 0,
                                       side == "l" and bool(b.strip) and i == len(seq) - 1)
                    xp = round((e.x1 + e.x2) / 2 + shift, 3)
                    # the gate's poly runs on through its contact's, so the whole gate has its
                    # end cap (Gat.c) where the contact sits beside it
                    if e.pad == "up":
                        py1 = round(y0 + w + GD, 3)
                        pen.box("GatPoly", e.x1, y0 - CAP, e.x2, py1 + PAD)
                    else:
                        py1 = round(y0 - GD - PAD, 3)
                        pen.box("GatPoly", e.x1, py1, e.x2, y0 + w + CAP)
                    pen.box("GatPoly", xp - PAD / 2, py1, xp + PAD / 2, py1 + PAD)
                    yp = round(py1 + PAD / 2, 3)
                    pen.cont(xp, yp)
                    if e.net == "a":            # on the a bar, which draw_a_bar draws
                        h.a_x.append(xp)
                        continue
                    # its Metal1: narrow and tall, grown away from the island, where that
                    # keeps M1.b from the next tile's a bar; else short and wide
                    away = 1 if e.pad == "up" else -1
                    tall = sorted((round(yp - away * 0.145, 3), round(yp + away * (M1_LAND - 0.145), 3)))
                    if e.pad == "up" and tall[1] + M1_B <= PAIR_H + Y_A - CNT / 2 + 1e-9:
                        m1 = (xp - 0.105, tall[0], xp + 0.105, tall[1])
                    else:
                        m1 = (xp - M1V[0] / 2, yp - M1V[1] / 2, xp + M1V[0] / 2, yp + M1V[1] / 2)
                    pen.box("Metal1", *m1)
                    h.metal1.append((e.net, m1))
                    terms.append(Term(e.net, xp, yp))
                    terms[-1].span = (yp - 0.145, yp + 0.145)     # the Via1 sits on the Cont
                    terms[-1].pad = True
                    terms[-1].m1 = m1
                elif e.kind == "d":
                    prev = seq[i - 1].kind if i > 0 else None
                    if prev in ("g", "L"):
                        xc = round(e.x1 + CF + CNT / 2, 3)
                    else:
                        xc = round(e.x2 - CF - CNT / 2, 3)
                    # the Cont keep their strap M1.b above the a bar, which runs under every
                    # island, and below the Metal1 of a poly contact above a gate beside them
                    lo = max(y0 + CC, A_BAR_KEEP)
                    hi = y0 + w - CC
                    if any(0 <= j < len(seq) and seq[j].kind == "g" and seq[j].pad == "up" for j in (i - 1, i + 1)):
                        hi = min(hi, y0 + w + GD + PAD / 2 - M1V[1] / 2 - M1_B - rule("M1.c1"))
                    ys = contact_ys(round(lo - CC, 3), round(hi + CC, 3))
                    for yc in ys:
                        pen.cont(xc, yc)
                    top = round(ys[-1] + CNT / 2 + rule("M1.c1"), 3)
                    if e.net == "a":            # its strap runs down to the a bar
                        pen.box("Metal1", xc - CNT / 2, Y_A, xc + CNT / 2, top)
                        h.a_x.append(xc)
                        continue
                    m1 = (round(ys[0] - CNT / 2 - rule("M1.c1"), 3), top)
                    pen.box("Metal1", xc - CNT / 2, m1[0], xc + CNT / 2, m1[1])
                    h.metal1.append((e.net, (xc - CNT / 2, m1[0], xc + CNT / 2, m1[1])))
                    terms.append(Term(e.net, xc, round((m1[0] + m1[1]) / 2, 3)))
                    terms[-1].span = m1
    h.terms = terms
    return terms


def draw_a_bar(pen: Pen, h: Half, x1: float, x2: float) -> tuple:
    """The a bar: Metal1 along the half under its islands, through every a contact, from x1 to
    x2 (the caller's ends: where a comes in)."""
    lo, hi = min(h.a_x + [x1, x2]), max(h.a_x + [x1, x2])
    # past the end Cont by M1.c1 along the bar (the bar is only as tall as a Cont)
    ext = CNT / 2 + rule("M1.c1")
    box = (lo - ext, Y_A - CNT / 2, hi + ext, Y_A + CNT / 2)
    pen.box("Metal1", *box)
    h.metal1.append(("a", box))
    return box


# --- wiring: a Via1 and Metal2 drop from every terminal to its net's Metal3 track -------------
M2_END = round(V1H + rule("Vn.c1"), 3)        # a drop runs 0.145 past its via centres
M2_MIN = rule("Mn.d") / WIRE                  # 0.72: the shortest 0.20 um wide Metal2 piece




def _shapes(t: Term, yt: float):
    """Metal1 landing and Metal2 piece options for t's Via1 (on its Metal1) and the Via2 at its
    track yt: [(yv, m1 box, m2 box)], the most direct first."""
    lo, hi = t.span
    opts = []
    if hi - lo < 0.29:
        yvs = [round((lo + hi) / 2, 3)]
    else:
        yvs = sorted({round(min(max(yt, lo + 0.145), hi - 0.145), 3), round(lo + 0.145, 3), round(hi - 0.145, 3)},
                     key=lambda y: abs(y - yt))
    for yv in yvs:
        m1s = []
        # the Via1's Metal1 (V1.c1 0.05 beyond the via), grown to M1.d's area: tall and narrow
        # or short and wide, about the via, below it or above it
        for wdt, tall in ((0.21, M1_LAND), (0.26, 0.35), (0.31, 0.30)):
            for k in (0.5, 0.0, 1.0):
                y1 = min(lo, yv - 0.145, round(yv - 0.145 - (tall - 0.29) * k, 3))
                y2 = max(hi, yv + 0.145, round(y1 + tall, 3))
                m1s.append((round(t.x - wdt / 2, 3), y1, round(t.x + wdt / 2, 3), y2))
        if getattr(t, "pad", False):      # a poly contact's Metal1 has the area already
            m1s = [t.m1]
        a, b = sorted((yv, yt))
        a, b = round(a - M2_END, 3), round(b + M2_END, 3)
        m2s = []
        if b - a >= M2_MIN - 1e-9:
            m2s.append((t.x - WIRE / 2, a, t.x + WIRE / 2, b))
        else:
            if abs(yv - yt) < 0.25:       # both vias in one landing wider than a wire
                y1, y2 = round(min(yv, yt) - M2_END, 3), round(max(yv, yt) + M2_END, 3)
                wd = max(0.5, round(rule("Mn.d") / (y2 - y1) + 0.01, 2))
                for dx in (0.0, -0.15, 0.15):
                    m2s.append((round(t.x + dx - wd / 2, 3), y1, round(t.x + dx + wd / 2, 3), y2))
            short = round(M2_MIN - (b - a) + 0.005, 3)
            for up in (0.0, 0.5, 1.0):
                m2s.append((t.x - WIRE / 2, round(a - short * (1 - up), 3), t.x + WIRE / 2, round(b + short * up, 3)))
        opts += [(yv, m1, m2) for m1 in m1s for m2 in m2s]
    return opts


def _apart(b1, b2, space) -> bool:
    """Boxes at least `space` apart, also across the tile's upper and lower edges (the tile
    repeats every PAIR_H)."""
    for dy in (-PAIR_H, 0.0, PAIR_H):
        if not (b1[2] + space <= b2[0] + 1e-9 or b2[2] + space <= b1[0] + 1e-9 or
                b1[3] + space <= b2[1] + dy + 1e-9 or b2[3] + dy + space <= b1[1] + 1e-9):
            return False
    return True


TRACK_SETS = [tuple(round(y0 + k * 0.56, 3) for k in range(3)) for y0 in
              [round(0.10 + 0.02 * n, 3) for n in range(26)]]   # three tracks 0.56 apart


def _choose(terms: list, opts: list) -> list | None:
    """One option per terminal with no two of different nets too close, or None. Terminals are
    taken in x order and only those within NEAR of each other can clash, so the search keeps,
    for each choice of the last few terminals' options, one consistent history (a dynamic
    programme over a sliding window, not a search of every combination)."""
    order = sorted(range(len(terms)), key=lambda i: terms[i].x)

    def clash(i, oi, j, oj):
        return terms[i].net != terms[j].net and (not _apart(oi[2], oj[2], MN_B) or not _apart(oi[1], oj[1], M1_B))

    states = {(): []}          # window (tuple of (term index, option index)) -> full history
    for i in order:
        nxt = {}
        for win, hist in states.items():
            for oi, o in enumerate(opts[i]):
                if any(clash(i, o, j, opts[j][k]) for j, k in win):
                    continue
                w = tuple((j, k) for j, k in win if terms[i].x - terms[j].x < NEAR) + ((i, oi),)
                if w not in nxt:
                    nxt[w] = hist + [(i, oi)]
        if not nxt:
            return None
        states = nxt
    hist = next(iter(states.values()))
    got = dict(hist)
    return [opts[i][got[i]] for i in range(len(terms))]


NEAR = 1.2                    # beyond this in x two terminals' landings and drops cannot clash


def plan_tracks(terms: list, nets: tuple, metal1: list, metal2: list,
                x_max: float | None = None) -> tuple[dict, dict]:
    """Tracks for `nets` and, per terminal, its Via1 place and Metal1/Metal2 shapes, such that
    every Metal2 keeps Mn.b and every added Metal1 keeps M1.b from other nets (metal1, metal2:
    the tile's drawn (net, box); x_max: no added shape beyond it). Returns (net -> track y, id(term) -> (yv, m1, m2)), the
    assignment with the least Metal2 drop length."""
    from itertools import permutations
    best = None
    seen = set()
    for ys in TRACK_SETS:
        for order in permutations(ys, len(nets)):
            if order in seen:
                continue
            seen.add(order)
            tr = dict(zip(nets, order))
            opts = [[o for o in _shapes(t, tr[t.net])
                     if (x_max is None or max(o[1][2], o[2][2]) <= x_max + 1e-9)
                     and all(n == t.net or _apart(o[1], b, M1_B) for n, b in metal1)
                     and all(n == t.net or _apart(o[2], b, MN_B) for n, b in metal2)] for t in terms]
            if any(not o for o in opts):
                continue
            pick = _choose(terms, opts)
            if pick is not None:
                cost = sum(p[2][3] - p[2][1] for p in pick)
                if best is None or cost < best[0] - 1e-9:
                    best = (cost, tr, {id(t): p for t, p in zip(terms, pick)})
    if best is None:
        raise DesignError("driver tile: no assignment of its nets to the Metal3 tracks keeps the "
                          "Metal1 and Metal2 of the drops apart")
    return best[1], best[2]


def route_half(pen: Pen, h: Half, tracks: dict, plan: dict, extra: dict | None = None) -> dict:
    """Draw the planned Via1, Metal1 landing, Metal2 piece and Via2 of every terminal and each
    net's Metal3 track (tracks: net -> y). extra: net -> more x where the track must reach (where
    another piece joins it). Returns net -> (x_lo, x_hi) of each track."""
    xs = {}
    for t in h.terms:
        yv, m1, m2 = plan[id(t)]
        yt = tracks[t.net]
        pen.box("Metal1", *m1)
        pen.via(1, t.x, yv)
        pen.box("Metal2", *m2)
        pen.via(2, t.x, yt)
        xs.setdefault(t.net, []).append(t.x)
    for net, more in (extra or {}).items():
        xs.setdefault(net, []).extend(more)
    for net, v in xs.items():
        lo, hi = round(min(v) - M2_END, 3), round(max(v) + M2_END, 3)
        pen.box("Metal3", lo, tracks[net] - WIRE / 2, hi, tracks[net] + WIRE / 2)
        xs[net] = (lo, hi)
    return xs


# --- the pair tile --------------------------------------------------------------------------------
MD_X = (0.22, 0.35)                  # the MD column's CLK line (the AND plane's Gat.d from its strip)
MD_D = 0.54                          # MD's drain Cont centre: Cnt.f from the line
MD_END = 0.69                        # MD's Activ end: Cnt.c past the Cont
A_ROWS = (ROW_H / 2, ROW_H * 1.5)    # the product lines' y in the tile: the AND plane's a lines
C_ROWS = (0.555, 0.84 + 0.285)       # the OR plane's c lines (row k as drawn, row k + 1 mirrored)
G_MID = 0.45                         # between the two halves' ends: c drops and c tracks apart
EXIT = 1.45                          # the exit column: three via stacks, 0.41 apart
V_EXIT = {"cB": 0.35, "aB": 0.76, "cA": 1.20}   # their x past half B's own x = 0 (to the right)


@dataclass
class Pair:
    name: str
    layout: db.Layout
    cell: db.Cell
    width: float
    half: Half
    x_half: tuple                    # x of half A's and half B's origin (B mirrored)
    tracks: dict
    lines: int


def _land(pen: Pen, layer: str, x: float, y: float, vertical: bool = True) -> None:
    """A lone via landing on Metal2..4 of Mn.d's area (0.24 x 0.61)."""
    a, b = (0.12, 0.305) if vertical else (0.305, 0.12)
    pen.box(layer, x - a, y - b, x + a, y + b)


def pair(blair: bool = False, lines: int = 2, name: str | None = None,
         ly: db.Layout | None = None) -> Pair:
    """The driver tile of two product lines (lines=1: line A only, for an odd count), drawn into
    a new layout or into `ly`."""
    name = name or ("zapla_drv_blair" if blair else "zapla_drv") + ("" if lines == 2 else "_1")
    spec = lambda: layout_half(half_spec(blair))
    h = spec()
    hw = h.width
    xa = round(MD_END + ACT_B, 3)
    xb = round(xa + hw + G_MID, 3)
    width = round(xb + hw + EXIT, 3)
    if ly is None:
        ly = db.Layout()
        ly.dbu = T.DBU
    cell = ly.create_cell(name)
    root = Pen(ly, cell)
    # obstacles of both ends in a half's own x (< 0): the MD column's a-of-B stack (half A) and
    # the exit's stacks (half B); the middle keeps each half's shapes on its own side
    # (plan bounds below)
    pa = root.at(xa, hw, False)
    draw_half(pa, h)
    # the a bars before the wiring is planned (it keeps M1.b from them): half A's from the MD
    # drain, half B's (the same in its own x) out to its drop in the exit
    # (the plan keeps clear of the longer of the two, half B's; half A's is drawn shorter)
    bar_b = draw_a_bar(Pen(ly, ly.create_cell(name + "_scratch")), h, -V_EXIT["aB"], max(h.a_x))
    ly.delete_cell(ly.cell(name + "_scratch").cell_index())
    bar_a = (round(MD_D - xa - CNT / 2, 3), *bar_b[1:])       # flush with the drain strap: no notch
    pa.box("Metal1", *bar_a)
    nets = tuple(sorted({t.net for t in h.terms}))
    obst2 = [("aB", (MD_D - 0.12 - xa, A_ROWS[1] - 0.305, MD_D + 0.12 - xa, A_ROWS[1] + 0.305))]
    obst2 += [(k, (-v - 0.12, 0.0, -v + 0.12, PAIR_H)) for k, v in V_EXIT.items()]
    x_max = round(hw + G_MID / 2 - MN_B / 2, 3)
    tracks, plan = plan_tracks(h.terms, nets, h.metal1, h.metal2 + obst2, x_max=x_max)
    halves = [(pa, h)]
    if lines == 2:
        hb = spec()
        pb = root.at(xb, hw, True)
        draw_half(pb, hb)
        # hb's terminals are hb's own objects: map the plan by position
        by_pos = {(t.net, t.x, t.y): plan[id(t)] for t in h.terms}
        plan_b = {id(t): by_pos[(t.net, t.x, t.y)] for t in hb.terms}
        halves.append((pb, hb))
    # the MD column: both lines' pre-discharge NMOS on one CLK line, source the AND plane's strip
    root.box("GatPoly", MD_X[0], 0, MD_X[1], PAIR_H)
    for k, ya in enumerate(A_ROWS[:lines]):
        root.box("Activ", 0, ya - W["MD"] / 2, MD_END, ya + W["MD"] / 2)
        root.cont(MD_D, ya)
        # the AND plane's a line (Metal1 to its edge, x = 0) on to MD's drain
        root.box("Metal1", 0, ya - CNT / 2, MD_D + CNT / 2, ya + CNT / 2)
    # a of line A: from the MD drain down to the a bar
    root.box("Metal1", MD_D - CNT / 2, Y_A - CNT / 2, MD_D + CNT / 2, A_ROWS[0] + CNT / 2 + rule("M1.c1"))
    route_half(pa, h, tracks, plan, extra=None)
    # c of line A: up to Metal4 over its last c terminal, across half B to the exit
    xs_c = [pa.x(t.x) for t in h.terms if t.net == "c"]
    x_ca = max(xs_c)
    yc = tracks["c"]
    x_ex = lambda k: round(xb + hw + V_EXIT[k], 3)      # half B's own x = 0 is at xb + hw
    if lines == 2:
        pb, hb = halves[1]
        pb.box("Metal1", *bar_b)
        route_half(pb, hb, tracks, plan_b, extra={"c": [-V_EXIT["cB"]]})
        # a of line B: MD drain, Via1..Via3 up to Metal4 at its row, across to the exit, down to
        # half B's a bar
        ya = A_ROWS[1]
        root.box("Metal1", MD_D - M1V[0] / 2, ya - M1V[1] / 2, MD_D + M1V[0] / 2, ya + M1V[1] / 2)
        for n in (1, 2, 3):
            root.via(n, MD_D, ya)
        _land(root, "Metal2", MD_D, ya)
        _land(root, "Metal3", MD_D, ya)
        x = x_ex("aB")
        root.box("Metal4", MD_D - 0.145, ya - WIRE / 2, x + 0.145, ya + WIRE / 2)
        root.via(3, x, ya)
        _land(root, "Metal3", x, ya, vertical=False)
        root.via(2, x, ya)
        root.box("Metal2", x - WIRE / 2, Y_A - 0.145, x + WIRE / 2, ya + 0.145)
        root.via(1, x, Y_A)
        root.box("Metal1", x - 0.145, Y_A - 0.105, x + 0.145, Y_A + 0.105)
        # c of line B: its track runs on to the exit, Via2, Metal2 up to its OR row, Via1, Metal1
        # to the tile's right edge
        x = x_ex("cB")
        root.via(2, x, yc)
        yb = C_ROWS[1]
        root.box("Metal2", x - WIRE / 2, min(yc, yb) - 0.145, x + WIRE / 2, max(yc, yb) + 0.145)
        root.via(1, x, yb)
        root.box("Metal1", x - 0.145, yb - 0.105, width, yb + 0.105)
    # c of line A: Via3 on its track's last terminal, Metal4 on its track's y to the exit, down to
    # Metal1, up to its OR row, Metal1 to the tile's right edge
    root.via(3, x_ca, yc)
    x = x_ex("cA")
    root.box("Metal4", x_ca - 0.145, yc - WIRE / 2, x + 0.145, yc + WIRE / 2)
    root.via(3, x, yc)
    _land(root, "Metal3", x, yc, vertical=False)
    root.via(2, x, yc)
    _land(root, "Metal2", x, yc)
    root.via(1, x, yc)
    ya = C_ROWS[0]
    root.box("Metal1", x - 0.105, yc - 0.145, x + 0.105, ya + 0.08)
    root.box("Metal1", x - 0.105, ya - 0.08, width, ya + 0.08)
    # wells: the P zones of both halves and the middle under one NWell and pSD, the whole tile
    # height (the column joins them)
    # (a one-line tile keeps the two-line tile's wells, so the column's wells run straight)
    p0 = pa.x(h.zones["p"][0])
    p1 = root.at(xb, hw, True).x(h.zones["p"][0])
    root.box("NWell", p0 - rule("NW.d"), 0, p1 + rule("NW.d"), PAIR_H)
    root.box("pSD", p0 - rule("pSD.c"), 0, p1 + rule("pSD.c"), PAIR_H)
    root.box("prBoundary", 0, 0, width, PAIR_H)
    pr = Pair(name, ly, cell, width, h, (xa, xb), tracks, lines)
    # what runs through the column, for its tap rows: strips (net, x1, x2) and poly lines
    pr.strips, pr.polylines = [], [("CLK", *MD_X)]
    for pen, hh in halves:
        for b in hh.n_blocks + hh.p_blocks:
            if b.strip:
                pr.strips.append((b.strip, *sorted((pen.x(b.sx1), pen.x(b.sx2)))))
            for e in b.left + b.right:
                if e.kind == "L":
                    pr.polylines.append((e.net, *sorted((pen.x(e.x1), pen.x(e.x2)))))
    pr.nwell = (p0 - rule("NW.d"), p1 + rule("NW.d"))
    pr.psd = (p0 - rule("pSD.c"), p1 + rule("pSD.c"))
    pr.c_y = C_ROWS[:lines]
    return pr


# --- the column: pair tiles between tap rows level with the AND plane's ----------------------------
TAP_H = 5 * T.TRACK                  # 2.10, as the AND plane's tap rows
TIE_Y = (0.45, 0.95)                 # tie Activ in a tap row: pSD.d / pSD.a from the strips' ends
BAR_Y = {"CLK": 1.25, "clkd": 1.73}  # Metal1 bars joining the poly lines' contacts
VSS_BAR_Y = 0.70                     # Metal1 from the AND plane's VSS band to the first VSS tie
PTAP_PSD_HW = 0.23                   # pSD over a ptap: 0.46 x 0.56 >= pSD.k (0.25 um2)
MD_PAD_X = 0.41                      # the MD line's poly contact: Cont 0.33 from x 0 (0.15 + M1.b)


def tap_row(p: Pair, name: str) -> db.Cell:
    """The column's tap row: a ptap on every VSS strip's line and an ntap on every VDD strip's
    (each joined to the strip's Metal2 strap), the NWell and the P zones' pSD through, a poly
    contact on every poly line joined by a Metal1 bar per clock (CLK, clkd), and Metal1 from the
    AND plane's VSS band (which ends STRIP_HW past the plane) to the first VSS tie."""
    ly = p.layout
    c = ly.create_cell(name)
    pen = Pen(ly, c)
    h = TAP_H
    pen.box("prBoundary", 0, 0, p.width, h)
    pen.box("NWell", p.nwell[0], 0, p.nwell[1], h)
    # pSD encloses the P strips' ends (pSD.c) above and below, and stays off the ntaps
    for y1, y2 in ((0, rule("pSD.a")), (h - rule("pSD.a"), h)):
        pen.box("pSD", p.psd[0], y1, p.psd[1], y2)
    for net, x1, x2 in p.strips:
        xc = round((x1 + x2) / 2, 3)
        pen.box("Activ", x1, TIE_Y[0], x2, TIE_Y[1])
        if net == "VSS":          # pSD.c1 round the ptap, wide enough for pSD.k (0.25 um2)
            xm = (x1 + x2) / 2
            pen.box("pSD", xm - PTAP_PSD_HW, TIE_Y[0] - rule("pSD.c1"), xm + PTAP_PSD_HW, TIE_Y[1] + rule("pSD.c1"))
        ys = contact_ys(*TIE_Y)
        for yc in ys:
            pen.cont(xc, yc)
        yv = round((ys[0] + ys[-1]) / 2, 3)
        pen.box("Metal1", xc - 0.105, min(ys[0] - 0.13, yv - 0.145), xc + 0.105, max(ys[-1] + 0.13, yv + 0.145))
        pen.via(1, xc, yv)
        pen.box("Metal2", xc - STRAP / 2, 0, xc + STRAP / 2, h)
    # the ties of each supply joined on Metal1: VSS of half A from the AND plane's band (which
    # ends STRIP_HW past the plane) through its N zone, VDD across both P zones, VSS of half B
    # through its N zone to the tile's right edge (on into the OR plane's tap column)
    xs_ = sorted((round((x1 + x2) / 2, 3), net) for net, x1, x2 in p.strips)
    runs = []
    for x, net in xs_:
        if runs and runs[-1][0] == net:
            runs[-1][2] = x
        else:
            runs.append([net, x, x])
    runs[0][1] = 0.0
    if runs[-1][0] == "VSS":
        runs[-1][2] = p.width
    for net, x1, x2 in runs:
        pen.box("Metal1", x1 - (0 if x1 == 0 else 0.105), VSS_BAR_Y - 0.08, x2 + (0 if x2 == p.width else 0.105), VSS_BAR_Y + 0.08)
    # the poly lines through, each with a poly contact on its clock's bar
    xs = {"CLK": [], "clkd": []}
    for net, x1, x2 in p.polylines:
        pen.box("GatPoly", x1, 0, x2, h)
        xm, y = round((x1 + x2) / 2, 3), BAR_Y[net]
        if x1 == MD_X[0]:        # the MD line: its contact clear of the AND plane's tap-row tie
            xm = MD_PAD_X         # (Activ to x = STRIP_HW): Gat.d, Cnt.e, and M1.b to its band
        pen.box("GatPoly", xm - PAD / 2, y - PAD / 2, xm + PAD / 2, y + PAD / 2)
        pen.cont(xm, y)
        xs[net].append(xm)
    for net, v in xs.items():
        if v:                     # M1.c1 above and below every Cont on the bar
            y = BAR_Y[net]
            pen.box("Metal1", min(v) - CNT / 2, y - CNT / 2 - rule("M1.c1"), max(v) + CNT / 2, y + CNT / 2 + rule("M1.c1"))
    c.bars = {n: (min(v), max(v)) for n, v in xs.items() if v}
    return c
