"""Drawing functions every zapla cell shares: the template frame, transistor stacks, contacts, pins.

Cells are drawn with klayout.db and the kit's layer numbers from zapla.tech. ihp-gdsfactory's
PCells are not used for the row cells: its TECH carries Metal1 0.14/0.14 where the deck wants
M1.a 0.16 / M1.b 0.18, its FET PCell places contacts on its own pitch rather than on the
template's, and `import ihp` costs ~25 s, which every test would pay.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zapla import tech as T
from zapla.tech import rule

CNT = rule("Cnt.a")
OUT_ROWS = 2   # Cont rows on a switching drain: ~10 ohm with salicided Activ, half the strap
CNT_HALF = CNT / 2


class DesignError(ValueError):
    """A cell was asked for something the rules or the template do not allow."""


def _um(v: float) -> int:
    return int(round(v / T.DBU))


def _check_grid(*vals: float) -> None:
    for v in vals:
        if not T.on_grid(v):
            raise DesignError(f"coordinate {v:.4f} um is off the {T.GRID} um grid")


def contact_rows(y0: float, y1: float) -> list[float]:
    """Centres of as many Cont as fit in Activ y0..y1 (Cnt.c enclosure, Cnt.b pitch)."""
    span = y1 - y0 - 2 * rule("Cnt.c")
    if span < CNT - 1e-9:
        raise DesignError(f"Activ {y1 - y0:.3f} um is too narrow for a Cont: Cnt.a + 2 Cnt.c = "
                          f"{CNT + 2 * rule('Cnt.c'):.2f} um")
    pitch = CNT + rule("Cnt.b")
    n = int((span - CNT) / pitch + 1e-9) + 1
    first = (y0 + y1) / 2 - (n - 1) * pitch / 2
    return [round(first + i * pitch, 3) for i in range(n)]


@dataclass
class Column:
    """A contact column of a stack: x extent of its Cont and, per zone, the M1 strap y extent."""
    x1: float
    x2: float
    out: bool = False                           # a switching node: Cont only next to the gap
    only: str | None = None                     # 'n' or 'p': Cont in that zone only
    strap: dict = field(default_factory=dict)   # 'n'/'p' -> (y1, y2) of the Metal1 over the Cont

    @property
    def xc(self) -> float:
        return (self.x1 + self.x2) / 2


@dataclass
class Gate:
    x1: float
    x2: float
    wn: float
    wp: float
    split: bool = False      # NMOS and PMOS parts are separate poly (different nets), each
                             # contacted on its own lane: N part on LANE_LO, P part on LANE_HI

    @property
    def xc(self) -> float:
        return (self.x1 + self.x2) / 2


class CellDraw:
    """One template cell being drawn: the frame is drawn at construction, the rest by the cell."""

    def __init__(self, name: str, width: float, frame: bool = True):
        if not T.site_multiple(width):
            raise DesignError(f"{name}: width {width} um is not a whole number of {T.SITE_W} um sites")
        self.name, self.w = name, round(width, 3)
        self.layout = db.Layout()
        self.layout.dbu = T.DBU
        self.top = self.layout.create_cell(name)
        self.pins: dict[str, list] = {}
        if frame:
            self.frame()

    # --- primitive shapes -------------------------------------------------------------------
    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        x1, x2 = sorted((round(x1, 4), round(x2, 4)))
        y1, y2 = sorted((round(y1, 4), round(y2, 4)))
        _check_grid(x1, y1, x2, y2)
        li = self.layout.layer(*T.LAYERS[layer])
        self.top.shapes(li).insert(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))

    def cont(self, xc: float, yc: float) -> None:
        self.rect("Cont", xc - CNT_HALF, yc - CNT_HALF, xc + CNT_HALF, yc + CNT_HALF)

    def pin(self, name: str, x1: float, y1: float, x2: float, y2: float) -> None:
        """Metal1 pin shape (8/2) over drawn Metal1 with its label (8/25) at the shape centre."""
        self.rect("Metal1", x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        if name not in self.pins:
            li = self.layout.layer(*T.LAYERS["Metal1.text"])
            t = db.Text(name, db.Trans(_um((x1 + x2) / 2), _um((y1 + y2) / 2)))
            self.top.shapes(li).insert(t)
        self.pins.setdefault(name, []).append((x1, y1, x2, y2))

    # --- the template frame -------------------------------------------------------------------
    def frame(self) -> None:
        """Boundary, rails, rail tie strips (ptap under VSS, ntap under VDD), NWell and pSD."""
        w, h = self.w, T.ROW_H
        self.rect("prBoundary", 0, 0, w, h)
        for name, yc in (("VSS", 0.0), ("VDD", h)):
            self.pin(name, 0, yc - T.RAIL_HW, w, yc + T.RAIL_HW)
            self.rect("Activ", 0, yc - T.TIE_HW, w, yc + T.TIE_HW)
            for i in range(round(w / T.SITE_W)):
                self.cont(T.SITE_W / 2 + i * T.SITE_W, yc)
        self.rect("pSD", -T.PTAP_PSD_SIDE, -T.PTAP_PSD_HW, w + T.PTAP_PSD_SIDE, T.PTAP_PSD_HW)
        self.rect("pSD", 0, T.WELL_Y, w, T.PSD_Y1)
        self.rect("NWell", -T.NWELL_SIDE, T.WELL_Y, w + T.NWELL_SIDE, T.NWELL_Y1)

    # --- transistors ------------------------------------------------------------------------
    def stack(self, x0: float, items: list) -> tuple[list[Column], list[Gate]]:
        """Draw a diffusion stack shared by NMOS (bottom) and PMOS (top) starting at Activ x0.

        items: ('c', extra) a contact column, `extra` um further from the previous gate than
        Cnt.f; ('c', extra, 'n') / ('c', extra, 'p') one contacted in that zone only (the other
        zone's diffusion there is an uncontacted series node); ('c', extra, 'out') one on a switching node, whose Cont (at most OUT_ROWS rows) keep
        next to the gap so its strap, switched capacitance, stays short; ('g', wn, wp) a gate of NMOS width wn and PMOS width wp (0: no device in that
        zone), optionally ('g', wn, wp, L) for a longer channel and ('g', wn, wp, L, opts) with
        opts {'gap': extra um beyond Gat.b from the previous gate (room for poly pads side by
        side), 'split': True (separate N and P poly, see Gate.split)}; two gates in a row share
        uncontacted diffusion at Gat.b. NMOS Activ is aligned to
        the template's lower limit, PMOS Activ to its upper limit, so the gap between them (where
        poly contacts lie on the lanes) is as tall as the cell allows.
        """
        if x0 < T.EDGE_ACT - 1e-9:
            raise DesignError(f"{self.name}: Activ at x={x0} is closer than pSD.c "
                              f"({T.EDGE_ACT}) to the cell side")
        cols, gates, spans = [], [], []   # spans: (kind, x1, x2) along the Activ
        cur, prev = x0, None
        for it in items:
            if it[0] == "c":
                gap = rule("Cnt.c") if prev is None else rule("Cnt.f") + it[1]
                role = it[2] if len(it) > 2 else None
                cols.append(Column(cur + gap, cur + gap + CNT, out=role == "out",
                                   only=role if role in ("n", "p") else None))
                spans.append(("c", cur, None))
                cur = cur + gap + CNT
            else:
                _, wn, wp = it[:3]
                length = it[3] if len(it) > 3 else rule("Gat.a")
                opts = it[4] if len(it) > 4 else {}
                if length < rule("Gat.a") - 1e-9:
                    raise DesignError(f"{self.name}: L {length} um is below Gat.a {rule('Gat.a')} um")
                for wdt in (wn, wp):
                    if 0 < wdt < rule("Act.a"):
                        raise DesignError(f"{self.name}: W {wdt} um is below Act.a {rule('Act.a')} um")
                gap = 0 if prev is None else (rule("Cnt.f") if prev == "c" else rule("Gat.b") + opts.get("gap", 0))
                if prev is None:
                    raise DesignError(f"{self.name}: a stack must start with a contact column")
                if prev == "c":
                    spans[-1] = ("c", spans[-1][1], cur + gap)
                if opts.get("split") and not (wn and wp):
                    raise DesignError(f"{self.name}: a split gate needs an NMOS and a PMOS")
                g = Gate(round(cur + gap, 3), round(cur + gap + length, 3), wn, wp, bool(opts.get("split")))
                if prev == "g":     # series gates share the uncontacted diffusion between them
                    pg = gates[-1]
                    if (pg.wn, pg.wp) != (wn, wp):
                        raise DesignError(f"{self.name}: series gates at x={pg.x1} and {g.x1} need the "
                                          f"same W in both zones to share their diffusion")
                    spans.append(("d", pg.x2, g.x1, g))
                gates.append(g)
                spans.append(("g", g.x1, g.x2, g))
                cur = g.x2
            prev = it[0]
        if prev != "c":
            raise DesignError(f"{self.name}: a stack must end with a contact column")
        spans[-1] = ("c", spans[-1][1], cur + rule("Cnt.c"))
        x_end = cur + rule("Cnt.c")
        if x_end > self.w - T.EDGE_ACT + 1e-9:
            raise DesignError(f"{self.name}: stack ends at x={x_end:.3f}, closer than pSD.c "
                              f"({T.EDGE_ACT}) to the cell side at {self.w}")
        self._draw_stack(spans, cols, gates)
        return cols, gates

    def _zone_y(self, zone: str, h: float) -> tuple[float, float]:
        if zone == "n":
            y = (round(T.NMOS_Y1 - h, 3), T.NMOS_Y1)
            if y[0] < T.NMOS_Y0 - 1e-9:
                raise DesignError(f"{self.name}: NMOS W {h} um exceeds the template's "
                                  f"{T.NMOS_Y1 - T.NMOS_Y0:.2f} um (pSD.j to the VSS tie pSD)")
        else:
            y = (T.PMOS_Y0, round(T.PMOS_Y0 + h, 3))
            if y[1] > T.PMOS_Y1 + 1e-9:
                raise DesignError(f"{self.name}: PMOS W {h} um exceeds the template's "
                                  f"{T.PMOS_Y1 - T.PMOS_Y0:.2f} um (pSD.i to the pSD edge)")
        return y

    def _draw_stack(self, spans, cols, gates) -> None:
        ci = 0
        for zone, widx in (("n", 2), ("p", 3)):
            ci = 0
            for k, sp in enumerate(spans):
                if sp[0] in ("g", "d"):   # a gate, or the diffusion between two series gates
                    g = sp[3]
                    wdt = g.wn if zone == "n" else g.wp
                    if wdt:
                        y1, y2 = self._zone_y(zone, wdt)
                        self.rect("Activ", sp[1], y1, sp[2], y2)
                    continue
                left = spans[k - 1][3] if k > 0 else None
                right = spans[k + 1][3] if k + 1 < len(spans) else None
                ws = [(g.wn if zone == "n" else g.wp) for g in (left, right) if g]
                ws = [v for v in ws if v]
                col = cols[ci]
                ci += 1
                if not ws:
                    continue
                lo, hi = min(ws), max(ws)
                y1, y2 = self._zone_y(zone, lo)
                self.rect("Activ", sp[1], y1, sp[2], y2)
                if col.only and col.only != zone:
                    continue
                if hi > lo + 1e-9:
                    # The taller neighbour's Activ steps up Gat.d away from the shorter gate's end
                    # cap; the Cont keep Cnt.c inside the step.
                    tall_left = (left.wn if zone == "n" else left.wp) == hi if left else False
                    ty1, ty2 = self._zone_y(zone, hi)
                    if tall_left:
                        step = right.x1 - rule("Gat.d")
                        if col.x2 > step - rule("Cnt.c") + 1e-9:
                            raise DesignError(f"{self.name}: Cont at {col.x2} too close to an Activ step (Cnt.c)")
                        self.rect("Activ", sp[1], ty1, step, ty2)
                    else:
                        step = left.x2 + rule("Gat.d")
                        if col.x1 < step + rule("Cnt.c") - 1e-9:
                            raise DesignError(f"{self.name}: Cont at {col.x1} too close to an Activ step (Cnt.c)")
                        self.rect("Activ", step, ty1, sp[2], ty2)
                # Cont keep clear of lane bars above/below (NCONT_Y1 / PCONT_Y0)
                c = rule("Cnt.c")
                try:
                    ys = contact_rows(y1, min(y2, T.NCONT_Y1 + c)) if zone == "n" else \
                        contact_rows(max(y1, T.PCONT_Y0 - c), y2)
                except DesignError as e:
                    raise DesignError(f"{self.name}: {'N' if zone == 'n' else 'P'}MOS W {lo} um "
                                      f"leaves no room for a Cont clear of the lane bars: {e}") from None
                if col.out:
                    ys = ys[-OUT_ROWS:] if zone == "n" else ys[:OUT_ROWS]
                for yc in ys:
                    self.cont(col.xc, yc)
                ext = rule("M1.c1")
                col.strap[zone] = (round(ys[0] - CNT_HALF - ext, 3), round(ys[-1] + CNT_HALF + ext, 3))
                self.rect("Metal1", col.x1, col.strap[zone][0], col.x2, col.strap[zone][1])
        for g in gates:
            ylo = (self._zone_y("n", g.wn)[0] if g.wn else T.PMOS_Y0) - rule("Gat.c")
            yhi = (self._zone_y("p", g.wp)[1] if g.wp else T.NMOS_Y1) + rule("Gat.c")
            if g.split:     # each part reaches its lane, where the caller puts its poly contact
                self.rect("GatPoly", g.x1, ylo, g.x2, T.LANE_LO)
                self.rect("GatPoly", g.x1, T.LANE_HI, g.x2, yhi)
            else:
                self.rect("GatPoly", g.x1, ylo, g.x2, yhi)

    # --- wiring -----------------------------------------------------------------------------
    def to_rail(self, col: Column, zone: str) -> None:
        """Strap a source column to its rail: NMOS to VSS, PMOS to VDD."""
        y1, y2 = col.strap[zone]
        if zone == "n":
            self.rect("Metal1", col.x1, 0, col.x2, y2)
        else:
            self.rect("Metal1", col.x1, y1, col.x2, T.ROW_H)

    def poly_contact(self, xc: float, yc: float) -> tuple[float, float, float, float]:
        """Cont on a GatPoly pad (Cnt.d enclosure); returns the Cont box for the Metal1 over it."""
        e = rule("Cnt.d") + CNT_HALF
        self.rect("GatPoly", xc - e, yc - e, xc + e, yc + e)
        self.cont(xc, yc)
        return (xc - CNT_HALF, yc - CNT_HALF, xc + CNT_HALF, yc + CNT_HALF)

    # --- output ---------------------------------------------------------------------------------
    def write(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(path.stem + ".part.gds")
        # no timestamps: the same layout writes the same bytes, so its sha256 keys the cell's
        # characterisation record (zapla.char.records)
        opts = db.SaveLayoutOptions()
        opts.gds2_write_timestamps = False
        self.layout.write(str(tmp), opts)
        tmp.replace(path)
        return path
