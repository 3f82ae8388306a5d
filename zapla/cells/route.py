"""Wires over the cells: vias, landing pads and straight wires on Metal1..Metal4.

The row cells keep their pins on Metal1 (the template's rule); a macro reaches them from above:
Via1 onto the pin, a Metal2 drop, Metal3 tracks along the rows, Metal4 where a drop must cross
Metal2. Every number here is a kit rule (zapla.tech), named where it is used.

A pin that is a 0.16 um strap cannot hold a Via1 (0.19 plus V1.c 0.01 each side): `landings`
finds the places on a pin where a Via1 fits, with a Metal1 pad where one is needed, and keeps
that pad M1.b from every other net of the cell and EDGE_M1 from the cell's sides.
"""
from dataclasses import dataclass

import klayout.db as db

from zapla import tech as T
from zapla.cells.draw import DesignError
from zapla.tech import rule

VIA = rule("V1.a")                       # 0.19, every via of Via1..Via3
VH = VIA / 2
WIRE = rule("Mn.a")                      # 0.20
WH = WIRE / 2
SPACE = rule("Mn.b")                     # 0.21
PITCH = round(WIRE + SPACE, 3)           # 0.41: two parallel wires side by side
END = round(VH + rule("Vn.c1"), 3)       # 0.145: a wire past the centre of its end via
PAD_L = 0.61                             # a lone Metal2/3 landing: 0.24 x 0.61 >= Mn.d (0.144 um2)
PAD_W = 0.24
M1_PAD = (round(VIA + 2 * rule("V1.c"), 3), round(VIA + 2 * rule("V1.c1"), 3))   # 0.21 x 0.29
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = ("Via1", "Via2", "Via3")


def _um(v: float) -> int:
    return int(round(v / T.DBU))


def _box(x1, y1, x2, y2) -> db.Box:
    return db.Box(_um(min(x1, x2)), _um(min(y1, y2)), _um(max(x1, x2)), _um(max(y1, y2)))


def snap(v: float) -> float:
    return round(round(v / T.GRID) * T.GRID, 3)


class Wiring:
    """Shapes into one cell, in um."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        self.ly, self.cell = ly, cell

    def box(self, layer: str, x1, y1, x2, y2) -> None:
        self.cell.shapes(self.ly.layer(*T.LAYERS[layer])).insert(_box(x1, y1, x2, y2))

    def label(self, name: str, x: float, y: float) -> None:
        """A top-level pin on Metal1: label and a small pin shape over metal already there."""
        self.cell.shapes(self.ly.layer(*T.LAYERS["Metal1.text"])).insert(
            db.Text(name, db.Trans(_um(x), _um(y))))
        self.box("Metal1.pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)

    def via(self, n: int, x: float, y: float) -> None:
        """Via<n> (1: Metal1-Metal2, 2, 3) centred at (x, y)."""
        self.box(VIAS[n - 1], x - VH, y - VH, x + VH, y + VH)

    def wire(self, layer: str, x1, y1, x2, y2, width: float = WIRE) -> None:
        """A straight wire between two via centres, running END past each; stretched about its
        middle to Mn.d's area when it is short."""
        if x1 != x2 and y1 != y2:
            raise DesignError(f"{layer} wire ({x1},{y1})-({x2},{y2}) is not straight")
        hw = width / 2
        if x1 == x2:
            lo, hi = sorted((y1, y2))
            lo, hi = lo - END, hi + END
            short = rule("Mn.d") / width - (hi - lo)
            if short > 0:
                lo, hi = snap(lo - short / 2 - T.GRID), snap(hi + short / 2 + T.GRID)
            self.box(layer, x1 - hw, lo, x1 + hw, hi)
        else:
            lo, hi = sorted((x1, x2))
            lo, hi = lo - END, hi + END
            short = rule("Mn.d") / width - (hi - lo)
            if short > 0:
                lo, hi = snap(lo - short / 2 - T.GRID), snap(hi + short / 2 + T.GRID)
            self.box(layer, lo, y1 - hw, hi, y1 + hw)

    def pad(self, layer: str, x: float, y: float, vertical: bool = True) -> None:
        """A landing on a Metal2/3 that carries nothing else here: Mn.d's area."""
        a, b = (PAD_W / 2, PAD_L / 2) if vertical else (PAD_L / 2, PAD_W / 2)
        self.box(layer, x - a, y - b, x + a, y + b)

    def stack(self, x: float, y: float, lo: int, hi: int, vertical: bool = True) -> None:
        """Vias from Metal<lo> up to Metal<hi> at (x, y), with pads on the metals in between."""
        for n in range(lo, hi):
            self.via(n, x, y)
            if n > lo:
                self.pad(METALS[n - 1], x, y, vertical)


# --- landings on a cell's Metal1 pins --------------------------------------------------------
@dataclass(frozen=True)
class Landing:
    x: float
    y: float
    pad: tuple | None        # (x1, y1, x2, y2) of Metal1 to add, or None


def _region(cell: db.Cell, layer: str) -> db.Region:
    ly = cell.layout()
    li = ly.find_layer(*T.LAYERS[layer])
    return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def pin_box(cell: db.Cell, pin: str) -> db.Box:
    ly = cell.layout()
    li_t, li_p = ly.find_layer(*T.LAYERS["Metal1.text"]), ly.find_layer(*T.LAYERS["Metal1.pin"])
    texts = [s.text for s in cell.shapes(li_t).each() if s.is_text() and s.text.string == pin]
    if not texts:
        raise DesignError(f"{cell.name}: no pin {pin!r}")
    p = texts[0].trans.disp
    for s in cell.shapes(li_p).each():
        if s.bbox().contains(db.Point(p.x, p.y)):
            return s.bbox()
    raise DesignError(f"{cell.name}: pin {pin!r} has no Metal1.pin shape under its label")


def landings(cell: db.Cell, pin: str, step: float = 0.01) -> list[Landing]:
    """Every place on `pin` (a Metal1.pin box) where a Via1 lands: inside the pin's own metal with
    V1.c / V1.c1 enclosure, or with a 0.21 x 0.29 Metal1 pad that keeps M1.b from the cell's other
    metal and EDGE_M1 from its sides."""
    ly = cell.layout()
    dbu = ly.dbu
    m1 = _region(cell, "Metal1")
    pb = pin_box(cell, pin)
    own = m1.interacting(db.Region(pb))
    others = m1 - own
    w = cell.bbox_per_layer(ly.find_layer(*T.LAYERS["prBoundary"])).width() * dbu
    out = []
    x1, x2, y1, y2 = pb.left * dbu, pb.right * dbu, pb.bottom * dbu, pb.top * dbu
    nx, ny = int(round((x2 - x1) / step)), int(round((y2 - y1) / step))
    for i in range(nx + 1):
        for j in range(ny + 1):
            x, y = snap(x1 + i * step), snap(y1 + j * step)
            for ex, ey in ((M1_PAD[0] / 2, M1_PAD[1] / 2), (M1_PAD[1] / 2, M1_PAD[0] / 2)):
                p = _box(x - ex, y - ey, x + ex, y + ey)
                if (db.Region(p) - own).is_empty():
                    out.append(Landing(x, y, None))
                    break
                if x - ex < T.EDGE_M1 or x + ex > w - T.EDGE_M1:
                    continue
                grown = db.Region(p).sized(_um(rule("M1.b")) - 1)
                if not (grown & others).is_empty():
                    continue
                merged = (own + db.Region(p)).merged()
                if merged.space_check(_um(rule("M1.b"))).is_empty() and \
                        merged.width_check(_um(rule("M1.a"))).is_empty():
                    out.append(Landing(x, y, (x - ex, y - ey, x + ex, y + ey)))
                    break
    if not out:
        raise DesignError(f"{cell.name}: no place on pin {pin!r} for a Via1")
    return out


def pick_columns(wanted: list[tuple[str, float, list[Landing]]], taken: list[float] | None = None,
                 pads_apart: bool = True) -> dict[str, Landing]:
    """Choose one landing per pin so that every drop (a vertical Metal2 wire at the landing's x)
    is PITCH from every other drop and from the x already `taken`.

    wanted: (key, x offset of the cell, landings in cell coordinates). Pins with the fewest
    distinct columns choose first; a pin takes the free column nearest its landings' middle.
    Returns key -> Landing in row coordinates."""
    taken = list(taken or [])
    pads: list[tuple] = []
    chosen = {}
    order = sorted(wanted, key=lambda w: len({l.x for l in w[2]}))
    for key, dx, lands in order:
        xs = sorted({l.x for l in lands})
        mid = (xs[0] + xs[-1]) / 2
        best = None
        for x in sorted(xs, key=lambda v: abs(v - mid)):
            if any(abs(x + dx - t) < PITCH - 1e-9 for t in taken):
                continue
            for l in sorted((l for l in lands if l.x == x), key=lambda l: l.pad is not None):
                pad = None if l.pad is None else (l.pad[0] + dx, l.pad[1], l.pad[2] + dx, l.pad[3])
                if pad and pads_apart and any(_near(pad, q, rule("M1.b")) for q in pads):
                    continue
                best = Landing(round(x + dx, 3), l.y, pad)
                break
            if best:
                break
        if best is None:
            raise DesignError(f"no free Metal2 column for pin {key}: drops need {PITCH} um apart")
        chosen[key] = best
        taken.append(best.x)
        if best.pad:
            pads.append(best.pad)
    return chosen


def _near(a, b, d) -> bool:
    return not (a[2] + d <= b[0] or b[2] + d <= a[0] or a[3] + d <= b[1] or b[3] + d <= a[1])
