"""zapla_tmrdff: the TMR flip-flop as one row cell, assembled from signed-off row cells.

    [ maj3 ][ dff 0 ][ setf ][ dff 1 ][ fill_4 ][ dff 2 ]

D enters the SET filter (zapla_setf), whose output df feeds the three flops; the voter
(zapla_maj3) gives Q. The filter and a filler sit between the flops, so the three storage copies
are apart (spacing() measures it on the layout): a single particle track that upsets two copies
must cross the cell between them.

Wiring, over the cells (which keep Metal1 and, in zapla_dff, Metal2 clock lines at y 0.84 and
3.36 with stubs between them): CLK is zapla_dff's own Metal2 line at 3.36, joined straight across
the filter and the filler (no Metal2 there). Every other pin gets Via1 (and a Metal1 pad where it
is a strap, see zapla.cells.route.landings) and a Metal2 pad; the net runs on a Metal2 track where
zapla_dff has no Metal2 (y 0.42 below its clkb line; 3.78, 4.20, 4.62 above its CLK line),
reached by a Metal3 riser (Via2 at both ends) or, when the pin is too close to its track for two
Via2, by Metal2 straight on. The voter sits at the end because its A and B pins lie above and below the gap: its B
reaches the 0.42 track and its A the 4.20 track directly, and no CLK line passes over it.
"""

import klayout.db as db

from zapla import tech as T
from zapla.cells.draw import CellDraw, DesignError
from zapla.tech import rule
from zapla.cells.route import (END, PAD_L, PAD_W, PITCH, SPACE, VIA, Landing, Wiring, landings,
                               pick_columns, pin_box)

ORDER = ("zapla_maj3", "zapla_dff", "zapla_setf", "zapla_dff", "zapla_fill_4", "zapla_dff")
CLK_Y = 3.36                 # zapla_dff's Metal2 CLK line
# net -> (Metal2 track y, [(slot in ORDER, pin)])
NETS = {
    "df": (3.78, [(2, "Y"), (1, "D"), (3, "D"), (5, "D")]),
    "q0": (0.42, [(1, "Q"), (0, "B")]),
    "q1": (4.20, [(3, "Q"), (0, "A")]),
    "q2": (4.62, [(5, "Q"), (0, "C")]),
}
UNDER_CLK = ("zapla_dff", "zapla_setf", "zapla_fill_4")   # cells a CLK line passes over
PINS = {"D": (2, "A"), "Q": (0, "Y"), "CLK": (1, "CLK")}


def _clear_landings(d, pin: str, under_clk: bool) -> list[Landing]:
    """Landings whose Metal2 pad keeps Mn.b from any Metal2 the cell has inside (zapla_dff's
    clock lines and stubs) and, under a CLK line, stays between y 0.94 and 3.26."""
    ly = d.layout
    li = ly.find_layer(*T.LAYERS["Metal2"])
    inside = db.Region(d.top.shapes(li)) if li is not None else db.Region()
    out = []
    for l in landings(d.top, pin):
        lo, hi = l.y - PAD_L / 2, l.y + PAD_L / 2
        if under_clk and (lo < 0.94 + SPACE or hi > 3.26 - SPACE):
            continue
        pad = db.Box(*(round(v / T.DBU) for v in (l.x - PAD_W / 2 - SPACE, lo - SPACE,
                                                     l.x + PAD_W / 2 + SPACE, hi + SPACE)))
        if (inside & db.Region(pad)).is_empty():
            out.append(l)
    if not out:
        raise DesignError(f"{d.name}: no landing on {pin} clear of the cell's own Metal2")
    return out


class Assembled:
    """What the library needs of a drawn cell: name, width, layout, top cell, write()."""

    def __init__(self, name: str, width: float, layout: db.Layout, top: db.Cell):
        self.name, self.w, self.layout, self.top = name, width, layout, top

    write = CellDraw.write        # whole or not at all, as every drawn cell is written


def tmrdff(name: str = "zapla_tmrdff") -> Assembled:
    from zapla.cells import build
    ly = db.Layout()
    ly.dbu = T.DBU
    top = ly.create_cell(name)
    draws, xs, x = [], [], 0.0
    cells = {}
    for sub in ORDER:
        d = build(sub)
        if sub not in cells:
            c = ly.create_cell(sub)
            c.copy_tree(d.top)
            cells[sub] = c
        top.insert(db.CellInstArray(cells[sub].cell_index(), db.Trans(round(x / T.DBU), 0)))
        draws.append(d)
        xs.append(round(x, 3))
        x = round(x + d.w, 3)
    width = x
    wr = Wiring(ly, top)
    wr.box("prBoundary", 0, 0, width, T.ROW_H)

    # one landing per pin, every riser PITCH from every other
    want = []
    for net, (_, pins) in NETS.items():
        for k, (slot, pin) in enumerate(pins):
            want.append((f"{net}@{k}", xs[slot], _clear_landings(draws[slot], pin, ORDER[slot] in UNDER_CLK)))
    got = pick_columns(want)
    for key, l in got.items():
        net = key.split("@")[0]
        yt = NETS[net][0]
        if l.pad:
            wr.box("Metal1", *l.pad)
        wr.via(1, l.x, l.y)
        wr.pad("Metal2", l.x, l.y)
        if abs(l.y - yt) < 2 * VIA + rule("Vn.b"):   # too close for two Via2: Metal2 straight on
            # (pad and track give it Mn.d's area; no end extension past the track)
            wr.box("Metal2", l.x - 0.1, min(l.y, yt), l.x + 0.1, max(l.y, yt))
        else:
            wr.via(2, l.x, l.y)
            wr.wire("Metal3", l.x, l.y, l.x, yt)
            wr.via(2, l.x, yt)
    spans = {}
    for net, (yt, _) in NETS.items():
        px = [l.x for k, l in got.items() if k.startswith(net + "@")]
        for other, (oy, lo, hi) in spans.items():       # two nets on one track must not meet
            if oy == yt and min(px) - END - SPACE < hi + END and lo - END - SPACE < max(px) + END:
                raise DesignError(f"{name}: nets {other} and {net} meet on the Metal2 track at y {yt}")
        spans[net] = (yt, min(px), max(px))
        wr.wire("Metal2", min(px), yt, max(px), yt)
    # CLK: each zapla_dff carries it on a Metal2 line at y CLK_Y; the lines are joined straight
    # across the filter and the filler, which have no Metal2
    lines = []
    for slot, sub in enumerate(ORDER):
        if sub == "zapla_dff":
            m2 = draws[slot].top.shapes(draws[slot].layout.layer(*T.LAYERS["Metal2"]))
            clk = [sh.bbox() for sh in m2.each()
                   if abs(sh.bbox().center().y * T.DBU - CLK_Y) < 0.01 and sh.bbox().width() > 2000]
            if len(clk) != 1:
                raise DesignError(f"{name}: zapla_dff has no Metal2 CLK line at y {CLK_Y}")
            b = clk[0]
            lines.append((xs[slot] + b.left * T.DBU, xs[slot] + b.right * T.DBU))
    for (_, r), (l, _) in zip(lines, lines[1:]):
        wr.box("Metal2", r - 0.1, CLK_Y - 0.1, l + 0.1, CLK_Y + 0.1)
    # one flat cell whose only pins are its own: the sub-cells' pin shapes and labels go (their
    # metal stays), and D, Q, CLK take the shapes of the sub-cell pins they are
    boxes = {pin: pin_box(draws[slot].top, sub_pin).moved(round(xs[slot] / T.DBU), 0)
             for pin, (slot, sub_pin) in PINS.items()}
    gaps = _copy_gaps(ly, top)
    top.flatten(True)
    for layer in ("Metal1.pin", "Metal1.text"):
        top.shapes(ly.layer(*T.LAYERS[layer])).clear()
    pin_li, txt_li = ly.layer(*T.LAYERS["Metal1.pin"]), ly.layer(*T.LAYERS["Metal1.text"])
    rails = {"VSS": db.Box(0, round(-T.RAIL_HW / T.DBU), round(width / T.DBU), round(T.RAIL_HW / T.DBU))}
    rails["VDD"] = rails["VSS"].moved(0, round(T.ROW_H / T.DBU))
    for pin, b in {**boxes, **rails}.items():
        top.shapes(pin_li).insert(b)
        top.shapes(txt_li).insert(db.Text(pin, db.Trans(b.center().x, b.center().y)))
    out = Assembled(name, width, ly, top)
    out.copy_gaps = gaps
    return out


def spacing(cell: "Assembled") -> dict:
    """Gap (um) between the transistor Activ of neighbouring flop copies, measured on the
    layout before it was flattened."""
    return dict(cell.copy_gaps)


def _copy_gaps(ly: db.Layout, top: db.Cell) -> dict:
    """The rail tie strips (within 0.3 um of a rail) run through every cell of a row and are
    left out: only the transistors' Activ counts."""
    li = ly.find_layer(*T.LAYERS["Activ"])
    keep = db.Region(db.Box(-10**8, round(0.3 / T.DBU), 10**8, round((T.ROW_H - 0.3) / T.DBU)))
    boxes = []
    for inst in top.each_inst():
        if inst.cell.name == "zapla_dff":
            r = (db.Region(inst.cell.begin_shapes_rec(li)).transformed(inst.trans) & keep)
            boxes.append(r.bbox())
    boxes.sort(key=lambda b: b.left)
    return {f"copy{i}-copy{i + 1}": round((b.left - a.right) * T.DBU, 3)
            for i, (a, b) in enumerate(zip(boxes, boxes[1:]))}
