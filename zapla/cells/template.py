"""Template cells without logic: tap, fill, tie-high and tie-low."""
from zapla import tech as T
from zapla.cells.draw import CellDraw, contact_rows
from zapla.tech import rule

TAP_STRIP = (0.33, 0.63)   # vertical tie Activ in zapla_tap: 0.30 wide, pSD 0.30 from the sides


def tap(name: str = "zapla_tap", width: float = 0.96) -> CellDraw:
    """Closes the row's tie rings: a vertical ptap from the VSS strip up through the NMOS zone and
    a vertical ntap from the VDD strip down through the PMOS zone.

    Its ptap pSD stays pSD.j (0.30) from the sides so a neighbour's NMOS gate may sit at the side;
    the ptap stops NW.f short of the NWell, the ntap starts NW.e inside it.
    """
    c = CellDraw(name, width)
    x1, x2 = TAP_STRIP
    xc = (x1 + x2) / 2
    psd = rule("pSD.c1")
    ptap_top = 1.86   # <= WELL_Y - NW.f (2.07); covers the whole NMOS zone
    ntap_bot = 2.74   # >= WELL_Y + NW.e (2.55); covers the whole PMOS zone
    c.rect("Activ", x1, 0, x2, ptap_top)
    c.rect("pSD", x1 - psd, 0, x2 + psd, ptap_top + psd)
    c.rect("Activ", x1, ntap_bot, x2, T.ROW_H)
    # Cont rows start Cnt.b clear of the rail strip's own Cont (y = +/-0.08).
    clear = 0.08 + rule("Cnt.b") - rule("Cnt.c")
    ys_n = contact_rows(clear, ptap_top)
    ys_p = contact_rows(ntap_bot, T.ROW_H - clear)
    for yc in ys_n + ys_p:
        c.cont(xc, yc)
    h, e = rule("Cnt.a") / 2, rule("M1.c1")
    c.rect("Metal1", xc - h, 0, xc + h, ys_n[-1] + h + e)
    c.rect("Metal1", xc - h, ys_p[0] - h - e, xc + h, T.ROW_H)
    return c


def fill(name: str, width: float) -> CellDraw:
    """Rails, tie strips and wells only: keeps the rows and the rings continuous."""
    return CellDraw(name, width)


def _lane_bar(c: CellDraw, lane: float, x1: float, x2: float) -> tuple[float, float, float, float]:
    """Metal1 bar 0.26 tall on a lane: Cont inside it get the M1.c1 end cap above and below."""
    hh = rule("Cnt.a") / 2 + rule("M1.c1")
    return (x1, lane - hh, x2, lane + hh)


def tie(name: str, high: bool, wn: float = 0.50, wp: float = 0.84, width: float = 1.44) -> CellDraw:
    """Tie cell: a diode-connected device holds the shared gate so the other drives the output.

    tie-high: NMOS gate = drain (N) at VSS holds the PMOS on, HI = PMOS drain.
    tie-low: PMOS gate = drain (P) at VDD holds the NMOS on, LO = NMOS drain.
    The output never sees a gate, which the kit's antenna and ESD practice asks of tie cells.
    """
    c = CellDraw(name, width)
    cols, gates = c.stack(0.30, [("c", 0), ("g", wn, wp), ("c", 0)])
    s, d = cols
    g = gates[0]
    c.to_rail(s, "n")
    c.to_rail(s, "p")
    if high:
        lane, diode_zone, out_zone, pin = T.LANE_LO, "n", "p", "HI"
    else:
        lane, diode_zone, out_zone, pin = T.LANE_HI, "p", "n", "LO"
    c.poly_contact(g.xc, lane)
    bar = _lane_bar(c, lane, g.xc - rule("Cnt.a") / 2, d.x2)
    c.rect("Metal1", *bar)
    dy = d.strap[diode_zone]
    c.rect("Metal1", d.x1, min(dy[0], bar[1]), d.x2, max(dy[1], bar[3]))
    oy = d.strap[out_zone]
    # The output strap reaches toward the row middle for router access, M1.b clear of the bar.
    if high:
        c.pin(pin, d.x1, min(oy[0], T.LANE_HI - 0.13), d.x2, oy[1])
    else:
        c.pin(pin, d.x1, oy[0], d.x2, max(oy[1], T.LANE_LO + 0.13))
    return c
