"""Hardening row cells on the 5.04 um template: the majority voter and the SET filter.

zapla_maj3: the mirror majority gate (yb = !maj) and an output inverter in one diffusion stack.
The mirror gate is self-dual, so its PMOS network has the NMOS network's shape and both share the
gate order of one Euler path: [n2] B [VSS] A [n2] C [yb] A (n1) B [VSS] yb [Y]. The two A gates and
the two B gates are joined in poly outside the diffusion (A above the PMOS, B below the NMOS, each
bar passing the end caps of the gates between at Gat.b), so each input needs one poly contact and
the gap keeps room for the n2/p2 joins and the yb route.

zapla_setf: delay-and-guard-gate SET filter. A delay element (an even number of long-channel
inverters) gives Ad; the guard gate (PMOS A, Ad in series from VDD, NMOS Ad, A in series to VSS)
drives gb only when A and Ad agree; an output inverter gb -> Y and a weak long-channel keeper
Y -> gb hold gb while they disagree.
"""
from zapla import tech as T
from zapla.cells.draw import CellDraw, DesignError
from zapla.cells.logic import HH, M1B, _stack_len
from zapla.tech import rule

CH = rule("Cnt.a") / 2          # half a Cont
GB = rule("Gat.b")
CAP = rule("Gat.c")
PAD_H = rule("Cnt.d") + CH       # half a poly pad (0.15)
WIRE_H = rule("M1.a") / 2        # half a plain Metal1 wire on a lane (0.08)


def _x0(width: float, length: float) -> float:
    x0 = round(((width - length) / 2) / T.GRID) * T.GRID
    return round(max(x0, T.EDGE_ACT), 3)


def maj3(name: str = "zapla_maj3", wn: float = 0.50, wp: float = 0.75, width: float = 3.84) -> CellDraw:
    """Mirror majority gate and output inverter, ports A B C Y.

    Every device is wn / wp (the schematic's W): one NMOS and one PMOS Activ rectangle. The poly
    bars joining the repeated inputs sit beyond the Activ: B below the NMOS (between the VSS tie
    pSD and the end caps of the A, C, A gates), A above the PMOS.
    """
    items = [("c", 0), ("g", wn, wp), ("c", 0), ("g", wn, wp), ("c", 0), ("g", wn, wp),
             ("c", 0, "out"), ("g", wn, wp), ("g", wn, wp), ("c", 0), ("g", wn, wp), ("c", 0, "out")]
    c = CellDraw(name, width)
    x0 = _x0(width, _stack_len(items))
    cols, gates = c.stack(x0, items)
    d0, d1, d2, d3, d5, d6 = cols
    gb1, ga1, gc, ga2, gb2, gy = gates
    ny0 = T.NMOS_Y1 - wn                      # NMOS Activ bottom
    py1 = T.PMOS_Y0 + wp                      # PMOS Activ top
    # the uncontacted series node n1 / p1 between the second A and B gates (stack() draws
    # Activ under gates and contact columns only)
    c.rect("Activ", ga2.x2, ny0, gb2.x1, T.NMOS_Y1)
    c.rect("Activ", ga2.x2, T.PMOS_Y0, gb2.x1, py1)
    # supplies: d1 (mirror gate) and d5 (mirror gate and inverter)
    for col in (d1, d5):
        c.to_rail(col, "n")
        c.to_rail(col, "p")
    lo = (T.LANE_LO - WIRE_H, T.LANE_LO + WIRE_H)     # NMOS-side wires in the gap
    hi = (T.LANE_HI - WIRE_H, T.LANE_HI + WIRE_H)     # PMOS-side wires in the gap
    # n2 (d0, d2) joined over the VSS column d1, toward the gap; p2 likewise under the VDD column
    for col in (d0, d2):
        c.rect("Metal1", col.x1, col.strap["n"][0], col.x2, lo[1])
        c.rect("Metal1", col.x1, hi[0], col.x2, col.strap["p"][1])
    c.rect("Metal1", d0.x1, lo[0], d2.x2, lo[1])
    c.rect("Metal1", d0.x1, hi[0], d2.x2, hi[1])
    # yb: NMOS and PMOS drains of d3 run right on their lanes to a vertical over d5 (whose
    # supply straps stay in the zones), which lands on the inverter gate's poly contact
    c.rect("Metal1", d3.x1, d3.strap["n"][0], d3.x2, lo[1])
    c.rect("Metal1", d3.x1, hi[0], d3.x2, d3.strap["p"][1])
    xy = round(d6.x1 - M1B - CH, 3)           # inverter gate contact, M1.b left of Y's strap
    if xy - PAD_H < gb2.x2 + GB - 1e-9:
        raise DesignError(f"{name}: inverter gate pad too close to the B gate (Gat.b)")
    c.poly_contact(xy, T.LANE_LO)
    c.rect("Metal1", d3.x1, lo[0], d5.x2, lo[1])
    c.rect("Metal1", d3.x1, hi[0], d5.x2, hi[1])
    c.rect("Metal1", d5.x1, lo[0], d5.x2, hi[1])
    c.rect("Metal1", d5.x1, T.LANE_LO - HH, xy + CH, T.LANE_LO + HH)
    # Y: the inverter's drain strap through the gap
    c.pin("Y", d6.x1, d6.strap["n"][0], d6.x2, d6.strap["p"][1])
    # C: poly contact on its gate in the middle of the gap, bar reaching right toward yb's vertical
    ym = (T.LANE_LO + T.LANE_HI) / 2
    c.poly_contact(gc.xc, ym)
    c.pin("C", gc.xc - CH, ym - HH, d5.x1 - M1B, ym + HH)
    # A: poly bar above the PMOS from the first A gate to the second, Gat.b above C's end cap
    ya = round(py1 + CAP + GB, 3)
    c.rect("GatPoly", ga1.x1, py1, ga1.x2, ya)
    c.rect("GatPoly", ga2.x1, py1, ga2.x2, ya)
    c.rect("GatPoly", ga1.x1, ya, ga2.x2, round(ya + 2 * PAD_H, 3))
    yac = round(ya + PAD_H, 3)
    c.cont(gc.xc, yac)
    a_x1, a_x2 = d1.x2 + M1B, d5.x1 - M1B
    if yac + HH > T.ROW_H - T.RAIL_HW - rule("M1.e") + 1e-9:
        raise DesignError(f"{name}: PMOS W {wp} leaves no room for the A bar under the VDD rail")
    c.pin("A", a_x1, yac - HH, a_x2, yac + HH)
    # B: poly bar below the NMOS from the first B gate to the second, Gat.b below the end caps of
    # the gates between; its poly contact left of the VSS column d1, M1.e above the VSS rail
    yb_top = round(ny0 - CAP - GB, 3)
    ybc = round(T.RAIL_HW + rule("M1.e") + HH, 3)          # Cont centre: metal M1.e over the rail
    if ybc + CH + rule("Cnt.e") > ny0 + 1e-9:
        raise DesignError(f"{name}: NMOS W {wn} leaves no room for B's poly contact (Cnt.e)")
    bar_lo = round(ybc - PAD_H, 3)
    if yb_top - bar_lo < rule("Gat.a") - 1e-9:
        raise DesignError(f"{name}: NMOS W {wn} leaves no room for the B poly bar")
    c.rect("GatPoly", gb1.x1, bar_lo, gb1.x2, ny0)
    c.rect("GatPoly", gb2.x1, bar_lo, gb2.x2, ny0)
    c.rect("GatPoly", gb1.x1, bar_lo, gb2.x2, yb_top)
    xbc = round(d1.x1 - M1B - CH, 3)
    c.poly_contact(xbc, ybc)
    if xbc + PAD_H > ga1.x1 - GB + 1e-9:
        raise DesignError(f"{name}: B's poly pad too close to the A gate (Gat.b)")
    c.pin("B", T.EDGE_M1 + 0.01, ybc - HH, xbc + CH, ybc + HH)
    return c



# zapla_setf sizes (W um): the delay inverters, the guard gate, the keeper, the output inverter.
SETF_WD = (0.37, 0.50)
SETF_WG = (0.50, 1.20)
SETF_WK = (0.37, 0.37)
SETF_WO = (0.50, 0.75)
SETF_LD = 0.30        # delay inverters' L: ~0.25-0.35 ns filter at typ after extraction
SETF_LK = 0.50        # keeper L: weak against the guard gate's series pair


def _site_ceil(length: float) -> float:
    n = -(-round(length / T.GRID) // round(T.SITE_W / T.GRID))
    return round(n * T.SITE_W, 3)


def setf(name: str = "zapla_setf", ld: float = SETF_LD, lk: float = SETF_LK,
         width: float | None = None) -> CellDraw:
    """SET filter, ports A Y. Left to right:

    [d1] A [S] d1 [Ad]            two inverters of channel length `ld` (the filter width knob)
    [S] Ad A [gb]                 guard gate: NMOS VSS-Ad-A-gb, PMOS VDD-Ad-A-gb, in series
    Y (keeper, L `lk`) [S]        keeper inverter Y -> gb, drawn on its own, outside the
                                  device stack: its W is below the guard's, so its Activ
                                  steps Gat.d clear of its own gate
    gb [Y]                        output inverter gb -> Y

    The first A gate is contacted in the gap (the A pin); the guard's A gate is joined to it by a
    poly bar below the NMOS, which passes the end caps of the gates between at Gat.b. `width`
    None: the fewest sites that hold it.
    """
    for what, v in (("ld", ld), ("lk", lk)):
        if not isinstance(v, (int, float)) or v != v:
            raise DesignError(f"{name}: {what} must be a length in um, got {v!r}")
        if v < 2 * PAD_H - 1e-9:
            raise DesignError(f"{name}: {what} {v} um is below {2 * PAD_H:.2f} um: the gate must "
                              f"hold its poly contact pad")
        if v > 5.0:
            raise DesignError(f"{name}: {what} {v} um is longer than this cell is meant to draw (5 um)")
        if not T.on_grid(v):
            raise DesignError(f"{name}: {what} {v} um is off the {T.GRID} um grid")
    dly = [("c", 0, "out"), ("g", *SETF_WD, ld), ("c", 0), ("g", *SETF_WD, ld), ("c", 0, "out")]
    guard = [("c", 0), ("g", *SETF_WG), ("g", *SETF_WG), ("c", 0, "out")]
    out = [("c", 0), ("g", *SETF_WO), ("c", 0, "out")]
    gd = rule("Gat.d")
    act_b = rule("Act.b")
    # keeper span: Activ step Gat.d, gate lk, Gat.d to the output stack's Activ
    length = (_stack_len(dly) + act_b + _stack_len(guard) + 2 * gd + lk + _stack_len(out))
    need = round(length + 2 * T.EDGE_ACT, 3)
    if width is None:
        width = _site_ceil(need)
    elif width < need - 1e-9:
        raise DesignError(f"{name}: width {width} um is below the {need} um it needs")
    c = CellDraw(name, width)
    x = _x0(width, length)
    (d1, s1, ad), (ga1, gd1) = c.stack(x, dly)
    x = round(x + _stack_len(dly) + act_b, 3)
    (s2, gb), (gad, ga2) = c.stack(x, guard)
    x = round(x + _stack_len(guard), 3)                      # the guard's Activ ends here
    kx1 = round(x + gd, 3)                                   # keeper gate
    kx2 = round(kx1 + lk, 3)
    x_out = round(kx2 + gd, 3)
    (s3, y), (go,) = c.stack(x_out, out)
    # uncontacted series node between the guard's gates (stack() draws none there)
    gn_y0 = T.NMOS_Y1 - SETF_WG[0]
    gp_y1 = T.PMOS_Y0 + SETF_WG[1]
    c.rect("Activ", gad.x2, gn_y0, ga2.x1, T.NMOS_Y1)
    c.rect("Activ", gad.x2, T.PMOS_Y0, ga2.x1, gp_y1)
    # keeper: Activ from the guard's to the output stack's, gate with Gat.c end caps
    kn_y0 = T.NMOS_Y1 - SETF_WK[0]
    kp_y1 = T.PMOS_Y0 + SETF_WK[1]
    c.rect("Activ", x, kn_y0, x_out, T.NMOS_Y1)
    c.rect("Activ", x, T.PMOS_Y0, x_out, kp_y1)
    c.rect("GatPoly", kx1, kn_y0 - CAP, kx2, kp_y1 + CAP)
    # supplies
    for col in (s1, s2, s3):
        c.to_rail(col, "n")
        c.to_rail(col, "p")
    # drains through the gap: d1, Ad, gb; Y is the pin
    for col in (d1, ad, gb):
        c.rect("Metal1", col.x1, col.strap["n"][0], col.x2, col.strap["p"][1])
    c.pin("Y", y.x1, y.strap["n"][0], y.x2, y.strap["p"][1])
    # A: poly contact on the first A gate on the low lane, M1.b right of d1's strap
    xa = round(d1.x2 + M1B + CH, 3)
    c.poly_contact(xa, T.LANE_LO)
    c.pin("A", d1.x2 + M1B, T.LANE_LO - HH, ad.x1 - M1B, T.LANE_LO + HH)
    # d1 -> second delay gate: high lane, contact M1.b left of Ad's strap
    xd = round(ad.x1 - M1B - CH, 3)
    c.poly_contact(xd, T.LANE_HI)
    c.rect("Metal1", d1.x1, T.LANE_HI - HH, xd + CH, T.LANE_HI + HH)
    # Ad -> guard's Ad gate: low lane; its pad keeps Gat.b from the A gate on its right
    xg = round(gad.x2 - PAD_H, 3)
    c.poly_contact(xg, T.LANE_LO)
    c.rect("Metal1", ad.x1, T.LANE_LO - HH, xg + CH, T.LANE_LO + HH)
    # gb -> output gate: low lane, contact M1.b left of Y's strap
    xo = round(y.x1 - M1B - CH, 3)
    if xo - PAD_H < kx2 + GB - 1e-9:
        raise DesignError(f"{name}: output gate pad too close to the keeper gate (Gat.b)")
    c.poly_contact(xo, T.LANE_LO)
    c.rect("Metal1", gb.x1, T.LANE_LO - HH, xo + CH, T.LANE_LO + HH)
    # Y -> keeper gate: high lane, contact M1.b right of gb's strap
    xk = round(max(gb.x2 + M1B + CH, kx1 + PAD_H), 3)
    c.poly_contact(xk, T.LANE_HI)
    c.rect("Metal1", xk - CH, T.LANE_HI - HH, y.x2, T.LANE_HI + HH)
    # A to the guard's A gate: poly bar below the NMOS, Gat.b under the end caps between
    bar_top = round(min(T.NMOS_Y1 - SETF_WD[0], gn_y0) - CAP - GB, 3)
    bar_lo = round(T.TIE_HW + gd, 3)
    if bar_top - bar_lo < rule("Gat.a") - 1e-9:
        raise DesignError(f"{name}: no room for the A poly bar below the NMOS")
    c.rect("GatPoly", ga1.x1, bar_lo, ga1.x2, T.NMOS_Y1 - SETF_WD[0])
    c.rect("GatPoly", ga2.x1, bar_lo, ga2.x2, gn_y0)
    c.rect("GatPoly", ga1.x1, bar_lo, ga2.x2, bar_top)
    return c
