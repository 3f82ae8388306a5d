"""Product-line driver cells of the PLA, drawn as template row cells.

zapla_pdrv: pre-discharge NMOS MD (CLK) and the series pull-up MPC (CLK) + MPX (cut) onto a.
zapla_pdrv_blair: MD and a single pull-up MPC (CLK) onto a.
zapla_condeval: the minimum inverter (CLKD_B -> clkd) and cut = NOR(clkd, A).

Shared stacks: a gate that is an NMOS in one zone and a PMOS in the other shares its poly (CLK in
the drivers; clkd and a in the NOR). Nets that join an NMOS column to a PMOS column further right
run along the high lane; gate contacts and input bars sit on the low lane.
"""
from zapla import tech as T
from zapla.cells.draw import CellDraw
from zapla.cells.logic import HH, M1B, _centred_x0, _drain_join, _stack_len
from zapla.tech import rule

CH = rule("Cnt.a") / 2


def _n_to_p(c: CellDraw, ncol, pcol, pin: str | None = None) -> None:
    """Join an NMOS column to a PMOS column to its right: up the NMOS strap to the high lane,
    along it, and down from the PMOS strap. The vertical part is the pin when named."""
    y0, y1 = ncol.strap["n"][0], T.LANE_HI + HH
    if pin:
        c.pin(pin, ncol.x1, y0, ncol.x2, y1)
    else:
        c.rect("Metal1", ncol.x1, y0, ncol.x2, y1)
    c.rect("Metal1", ncol.x1, T.LANE_HI - CH, pcol.x2, T.LANE_HI + CH)
    c.rect("Metal1", pcol.x1, T.LANE_HI - HH, pcol.x2, pcol.strap["p"][1])


def _gate_bar(c: CellDraw, x_cont: float, x1: float, x2: float, pin: str | None) -> None:
    """Poly contact at x_cont on the low lane under a Metal1 bar x1..x2 (the pin when named)."""
    c.poly_contact(x_cont, T.LANE_LO)
    box = (x1, T.LANE_LO - HH, x2, T.LANE_LO + HH)
    c.pin(pin, *box) if pin else c.rect("Metal1", *box)


def pdrv(name: str, blair: bool, width: float, wd: float = 0.40, wpc: float = 0.85,
         wpb: float = 0.40) -> CellDraw:
    if blair:
        items = [("c", 0), ("g", wd, wpb), ("c", 0)]
    else:   # MPX's gate has no NMOS; the column between the gates holds MD's VSS and MPC/MPX's m
        items = [("c", 0), ("g", wd, wpc), ("c", 0, "n"), ("g", 0, wpc), ("c", 0)]
    c = CellDraw(name, width)
    cols, gates = c.stack(_centred_x0(width, _stack_len(items)), items)
    c0, c1, g_clk = cols[0], cols[1], gates[0]
    c.to_rail(c0, "p")                         # MPC's source
    c.to_rail(c1, "n")                         # MD's source
    a_p = c1 if blair else cols[2]
    _n_to_p(c, c0, a_p, "A")                   # the product line: MD's drain and the pull-up's
    # CLK: poly contact right of a's strap. Its bar rises toward the high lane (M1.d area),
    # M1.b short of the a route there.
    xk = c0.x2 + M1B + CH
    top = T.LANE_HI - HH - M1B
    if blair:
        c.pin("CLK", c0.x2 + M1B, T.LANE_LO - HH, width - T.EDGE_M1 - 0.01, T.LANE_LO + HH)
    else:
        g_cut = gates[1]
        # MPX's gate reaches down from the PMOS to the low lane; its poly pad keeps Gat.b
        # (0.18) from CLK's pad: 0.30 pad + 0.18 = 0.48 between the contacts
        xcut = round(xk + 0.48, 3)
        c.rect("GatPoly", g_cut.x1, T.LANE_LO, g_cut.x2, T.PMOS_Y0)
        c.poly_contact(xcut, T.LANE_LO)
        c.pin("CLK", c0.x2 + M1B, T.LANE_LO - HH, xcut - CH - M1B, top)
        c.pin("CUT", xcut - CH, T.LANE_LO - HH, width - T.EDGE_M1 - 0.01, top)
    c.poly_contact(xk, T.LANE_LO)
    return c


def condeval(name: str, width: float, wn: float = 0.40, wp_inv: float = 0.60,
             wp_nor: float = 1.00) -> CellDraw:
    """[S G D] inverter CLKD_B -> clkd, then the NOR: NMOS parallel (VSS, clkd, CUT, A, VSS),
    PMOS series (VDD, clkd, n1, A, CUT)."""
    inv_items = [("c", 0), ("g", wn, wp_inv), ("c", 0, "out")]
    nor_items = [("c", 0), ("g", wn, wp_nor), ("c", 0), ("g", wn, wp_nor), ("c", 0)]
    gap = rule("Act.b")
    length = _stack_len(inv_items) + gap + _stack_len(nor_items)
    c = CellDraw(name, width)
    x0 = _centred_x0(width, length)
    (s, d), _ = c.stack(x0, inv_items)
    c.to_rail(s, "n")
    c.to_rail(s, "p")
    _drain_join(c, d, None)
    # CLKD_B: input bar from the cell side to M1.b before the inverter's drain
    _gate_bar(c, d.x1 - M1B - CH, T.EDGE_M1 + 0.01, d.x1 - M1B, "CLKD_B")
    cols, gates = c.stack(round(x0 + _stack_len(inv_items) + gap, 3), nor_items)
    n0, n1, n2 = cols
    for col in (n0, n2):
        c.to_rail(col, "n")
    c.to_rail(n0, "p")
    _n_to_p(c, n1, n2, "CUT")
    # clkd: from the inverter's drain along the low lane to the first NOR gate's contact
    xk = n1.x1 - M1B - CH
    c.poly_contact(xk, T.LANE_LO)
    c.rect("Metal1", d.x1, T.LANE_LO - HH, n1.x1 - M1B, T.LANE_LO + HH)
    # A: the second NOR gate's contact right of CUT's strap, bar to the cell side
    _gate_bar(c, n1.x2 + M1B + CH, n1.x2 + M1B, width - T.EDGE_M1 - 0.01, "A")
    return c


def outbuf(name: str, width: float) -> CellDraw:
    """OR-plane output: [inverter CLK -> clkb] [PMOS only: VDD, MPB (clkb), B, MPK (OUT, L 1.0),
    VDD] [inverter B -> OUT]. clkb and OUT reach their PMOS gates along the low lane from
    opposite sides; B reaches the output inverter's gate along the high lane."""
    unit = [("c", 0), ("g", 0.40, 0.60), ("c", 0, "out")]
    pstack = [("c", 0), ("g", 0, 0.50), ("c", 0), ("g", 0, 0.50, 1.00), ("c", 0)]
    out_unit = [("c", 0), ("g", 0.50, 0.75), ("c", 0, "out")]
    gap = rule("Act.b")
    length = _stack_len(unit) + _stack_len(pstack) + _stack_len(out_unit) + 2 * gap
    c = CellDraw(name, width)
    x = _centred_x0(width, length)
    (s1, d1), _ = c.stack(x, unit)
    x = round(x + _stack_len(unit) + gap, 3)
    (v0, b, v1), (g_pre, g_keep) = c.stack(x, pstack)
    x = round(x + _stack_len(pstack) + gap, 3)
    (s2, d2), _ = c.stack(x, out_unit)
    for col in (s1, s2):
        c.to_rail(col, "n")
        c.to_rail(col, "p")
    for col in (v0, v1):
        c.to_rail(col, "p")
    _drain_join(c, d1, None)
    _drain_join(c, d2, "OUT")
    # CLK: input bar from the cell side to M1.b before clkb's strap
    _gate_bar(c, d1.x1 - M1B - CH, T.EDGE_M1 + 0.01, d1.x1 - M1B, "CLK")
    # PMOS-only gates reach down to the low lane for their contacts
    for g in (g_pre, g_keep):
        c.rect("GatPoly", g.x1, T.LANE_LO, g.x2, T.PMOS_Y0)
    c.poly_contact(g_pre.xc, T.LANE_LO)
    c.rect("Metal1", d1.x1, T.LANE_LO - HH, g_pre.xc + CH, T.LANE_LO + HH)        # clkb
    c.poly_contact(g_keep.xc, T.LANE_LO)
    c.rect("Metal1", g_keep.xc - CH, T.LANE_LO - HH, d2.x2, T.LANE_LO + HH)       # OUT
    # B: from the shared PMOS drain down to the high lane, along it to the output inverter's gate
    xg = d2.x1 - M1B - CH
    c.poly_contact(xg, T.LANE_HI)
    c.pin("B", b.x1, T.LANE_HI - HH, b.x2, b.strap["p"][1])
    c.rect("Metal1", b.x1, T.LANE_HI - CH, xg + CH, T.LANE_HI + CH)
    c.rect("Metal1", xg - CH, T.LANE_HI - HH, xg + CH, T.LANE_HI + HH)
    return c
