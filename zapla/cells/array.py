"""AND-plane tiles of the dynamic NOR-NOR PLA, and a generator for a tapped AND plane.

One tile is one input (its true line xt and complement line xc, vertical GatPoly) by one product
row (the product line a, horizontal Metal1). Ground is a vertical N+ strip on each tile side,
half in each tile, so mirrored neighbours share it. See docs/array.md for the pitch and why.

    x: strip 0..0.15 | Gat.d | xt 0.22..0.35 | Cont room | xc 0.76..0.89 | Gat.d | strip 0.96..1.11
    y: row 0.84 (two tracks); transistor tab 0.12..0.72 (W 0.60), Act.b 0.24 to the next row's;
       a on Metal1 0.34..0.50 over the drain Cont.
"""
import klayout.db as db

from zapla import tech as T
from zapla.cells.draw import CellDraw, DesignError
from zapla.tech import rule

AND_W = 1.11                 # 2 x (strip half 0.15 + Gat.d 0.07 + poly 0.13) + 0.41 Cont room
ROW_H = 2 * T.TRACK          # 0.84
STRIP_HW = 0.15              # ground strip half width (Cnt.a + 2 Cnt.c = 0.30 where contacted)
XT = (0.22, 0.35)            # true input line: strip 0.15 + Gat.d 0.07
XC = (0.76, 0.89)            # complement line, mirror image
TAB = (0.12, 0.72)           # pull-down W 0.60; 0.24 >= Act.b to the next row's tab
A_Y = 0.42                   # product line centre
TAP_H = 5 * T.TRACK          # 2.10: tap row (strip ends and ptap 0.42 tall for Act.d, pSD 0.70 for pSD.k)
STUB = 0.42                  # strip end / ptap height: 0.30 x 0.42 = 0.126 um2 >= Act.d 0.122
AND_KINDS = {"1": "zapla_and_1", "0": "zapla_and_0", "-": "zapla_and_x"}


def and_tile(kind: str) -> CellDraw:
    """'1': literal x, NMOS on xc; '0': literal !x, NMOS on xt; '-': lines only."""
    if kind not in AND_KINDS:
        raise DesignError(f"unknown AND-plane personality character {kind!r}: use 1, 0 or -")
    c = CellDraw(AND_KINDS[kind], 0.48, frame=False)   # width checked below, not a row cell
    c.w = AND_W
    c.rect("prBoundary", 0, 0, AND_W, ROW_H)
    for x1, x2 in (XT, XC):
        c.rect("GatPoly", x1, 0, x2, ROW_H)
    c.rect("Activ", 0, 0, STRIP_HW, ROW_H)
    c.rect("Activ", AND_W - STRIP_HW, 0, AND_W, ROW_H)
    c.rect("Metal1", 0, A_Y - 0.08, AND_W, A_Y + 0.08)
    if kind == "1":   # drain Cont Cnt.f left of xc; tab from Gat.d right of xt to the right strip
        cx = XC[0] - rule("Cnt.f") - 0.08
        c.rect("Activ", XT[1] + rule("Gat.d"), TAB[0], AND_W, TAB[1])
        c.cont(cx, A_Y)
    elif kind == "0":
        cx = XT[1] + rule("Cnt.f") + 0.08
        c.rect("Activ", 0, TAB[0], XC[0] - rule("Gat.d"), TAB[1])
        c.cont(cx, A_Y)
    return c


def _copy(ly: db.Layout, tile: CellDraw) -> db.Cell:
    cell = ly.cell(tile.name)
    if cell is None:
        cell = ly.create_cell(tile.name)
        cell.copy_tree(tile.top)
    return cell


def _um(v):
    return int(round(v / T.DBU))


def _drawer(ly: db.Layout, cell: db.Cell):
    """box(layer, x1, y1, x2, y2) in um into `cell`, and the kit layer indices by name."""
    li = {k: ly.layer(*v) for k, v in T.LAYERS.items()}
    return (lambda k, x1, y1, x2, y2: cell.shapes(li[k]).insert(
        db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))), li


def tap_row(ly: db.Layout, n_in: int, name: str) -> db.Cell:
    """A row across the plane that ends the ground strips with Cont, puts a ptap between the
    ends, and joins them all on a Metal1 VSS band. The input lines pass through."""
    c = ly.create_cell(name)
    box, li = _drawer(ly, c)
    w = n_in * AND_W
    box("prBoundary", 0, 0, w, TAP_H)
    for i in range(n_in):
        x0 = i * AND_W
        for x1, x2 in (XT, XC) if i % 2 == 0 else ((AND_W - XC[1], AND_W - XC[0]), (AND_W - XT[1], AND_W - XT[0])):
            box("GatPoly", x0 + x1, 0, x0 + x2, TAP_H)
    for k in range(n_in + 1):
        xs = k * AND_W
        lo, hi = xs - STRIP_HW, xs + STRIP_HW     # at the plane's sides it pokes out by 0.15
        for y1, y2 in ((0, STUB), (TAP_H - STUB, TAP_H)):      # strip ends, contacted
            box("Activ", lo, y1, hi, y2)
        ym = TAP_H / 2
        box("Activ", lo, ym - STUB / 2, hi, ym + STUB / 2)     # ptap
        # pSD 0.36 x 0.70 >= pSD.k 0.25 um2; 0.28 from the strip ends >= pSD.d 0.18
        box("pSD", lo - rule("pSD.c1"), ym - 0.35, hi + rule("pSD.c1"), ym + 0.35)
        for yc in (STUB / 2, ym, TAP_H - STUB / 2):
            box("Cont", xs - 0.08, yc - 0.08, xs + 0.08, yc + 0.08)
    # the VSS band keeps M1.c1 (0.05) round the Cont at the row's edges and the plane's sides
    band = (-STRIP_HW, 0.02, w + STRIP_HW, TAP_H - 0.02)
    box("Metal1", *band)
    box("Metal1.pin", *band)
    c.shapes(li["Metal1.text"]).insert(db.Text("VSS", db.Trans(_um(w / 2), _um(TAP_H / 2))))
    return c


def _lines(i: int) -> list[tuple[str, float, float]]:
    """(name, x1, x2) of input i's two lines in plane coordinates; odd columns are mirrored."""
    x0 = i * AND_W
    if i % 2 == 0:
        return [(f"xt{i}", x0 + XT[0], x0 + XT[1]), (f"xc{i}", x0 + XC[0], x0 + XC[1])]
    return [(f"xc{i}", x0 + AND_W - XC[1], x0 + AND_W - XC[0]),
            (f"xt{i}", x0 + AND_W - XT[1], x0 + AND_W - XT[0])]


def pin_row(ly: db.Layout, n_in: int, name: str, below: bool = False) -> db.Cell:
    """Where the input buffers will connect: each input line ends in a poly contact with a Metal1
    pad and its label (the kit's LVS takes labels on Metal1, not on GatPoly). `below`: the row
    sits under the plane, so the lines arrive from its top edge."""
    c = ly.create_cell(name)
    box, li = _drawer(ly, c)
    box("prBoundary", 0, 0, n_in * AND_W, ROW_H)
    yc = ROW_H / 2
    for i in range(n_in):
        for nm, x1, x2 in _lines(i):
            xm = (x1 + x2) / 2
            box("GatPoly", x1, yc if below else 0, x2, ROW_H if below else yc)
            box("GatPoly", xm - 0.15, yc - 0.15, xm + 0.15, yc + 0.15)
            box("Cont", xm - 0.08, yc - 0.08, xm + 0.08, yc + 0.08)
            for k in ("Metal1", "Metal1.pin"):
                box(k, xm - 0.13, yc - 0.20, xm + 0.13, yc + 0.20)
            c.shapes(li["Metal1.text"]).insert(db.Text(nm, db.Trans(_um(xm), _um(yc))))
    return c


def and_plane(rows: list[str], name: str = "zapla_and_plane", tap_every: int = 16,
              pins_below: bool = False, pad_rows: int = 0) -> db.Layout:
    """Tile a personality's AND plane (one string of 1/0/- per product term): pin row on top (or
    below the plane with `pins_below`, where a macro's input buffers sit), tap rows before the
    first product row, every `tap_every` rows and after the last; odd input columns mirrored about
    their vertical axis (shared ground strips). Product row k's bottom is at and_row_y(k).
    pad_rows: rows of '-' tiles with no product line after the last term (the driver column's
    tiles hold two rows, so an odd count leaves one), before the last tap row."""
    if not rows or len({len(r) for r in rows}) != 1:
        raise DesignError("AND plane: rows must be non-empty and all of one width")
    bad = sorted({ch for r in rows for ch in r} - set(AND_KINDS))
    if bad:
        raise DesignError(f"unknown AND-plane personality character(s) {bad}: use 1, 0 or -")
    n_in = len(rows[0])
    ly = db.Layout()
    ly.dbu = T.DBU
    top = ly.create_cell(name)
    tiles = {k: _copy(ly, and_tile(k)) for k in AND_KINDS}
    tap = tap_row(ly, n_in, f"{name}_tap")
    place = lambda cell, x, y, mirror=False: top.insert(db.CellInstArray(
        cell.cell_index(), db.Trans(2, True, _um(x + AND_W), _um(y)) if mirror else db.Trans(_um(x), _um(y))))
    y = ROW_H if pins_below else 0.0
    if pins_below:
        place(pin_row(ly, n_in, f"{name}_pins", below=True), 0, 0)
    li_t = ly.layer(*T.LAYERS["Metal1.text"])
    for k, r in enumerate(rows):
        if k % tap_every == 0:
            place(tap, 0, y)
            y += TAP_H
        for i, ch in enumerate(r):
            place(tiles[ch], i * AND_W, y, mirror=i % 2 == 1)
        top.shapes(li_t).insert(db.Text(f"a{k}", db.Trans(_um(0.5), _um(y + A_Y))))
        # the label needs a pin shape under it on Metal1.pin
        top.shapes(ly.layer(*T.LAYERS["Metal1.pin"])).insert(
            db.Box(_um(0.3), _um(y + A_Y - 0.08), _um(0.7), _um(y + A_Y + 0.08)))
        y += ROW_H
    if pad_rows:           # '-' tiles without their product line: a Metal1 line with no device
        pad = ly.create_cell(f"{name}_padrow")      # would be a floating net in an extraction
        src = tiles["-"]
        for li in ly.layer_indexes():
            if ly.get_info(li).layer != T.LAYERS["Metal1"][0]:
                pad.shapes(li).insert(src.shapes(li))
    for _ in range(pad_rows):
        for i in range(n_in):
            place(pad, i * AND_W, y, mirror=i % 2 == 1)
        y += ROW_H
    place(tap, 0, y)
    y += TAP_H
    if not pins_below:
        place(pin_row(ly, n_in, f"{name}_pins"), 0, y)
    # outer halves of the side strips, so the last columns' sources keep Act.c (0.23) past the gate
    li_a = ly.layer(*T.LAYERS["Activ"])
    w = n_in * AND_W
    y0 = ROW_H if pins_below else 0.0
    for x1, x2 in ((-STRIP_HW, 0), (w, w + STRIP_HW)):
        top.shapes(li_a).insert(db.Box(_um(x1), _um(y0), _um(x2), _um(y)))
    return ly


def and_row_y(k: int, tap_every: int = 16, pins_below: bool = False) -> float:
    """Bottom of product row k in and_plane's coordinates."""
    return round((ROW_H if pins_below else 0.0) + TAP_H * (1 + k // tap_every) + ROW_H * k, 3)


def and_tap_rows_y(n_rows: int, tap_every: int = 16, pins_below: bool = False) -> list[float]:
    """Bottoms of and_plane's tap rows (their Metal1 is the plane's VSS)."""
    y0 = ROW_H if pins_below else 0.0
    ys = [round(y0 + (k // tap_every) * TAP_H + k * ROW_H, 3) for k in range(0, n_rows, tap_every)]
    return ys + [round(and_row_y(n_rows - 1, tap_every, pins_below) + ROW_H, 3)]


def and_plane_cdl(rows: list[str], name: str = "zapla_and_plane") -> str:
    """The AND plane's netlist from the personality (not from any layout): per product term k and
    input i, '1' puts an NMOS from a<k> to VSS on xc<i>, '0' one on xt<i>."""
    n_in = len(rows[0])
    ports = [f"a{k}" for k in range(len(rows))] + [f"x{t}{i}" for i in range(n_in) for t in "tc"] + ["VSS"]
    lines = [f"* {name}: AND plane generated from the personality", f".SUBCKT {name} {' '.join(ports)}"]
    for k, r in enumerate(rows):
        for i, ch in enumerate(r):
            if ch != "-":
                gate = f"xc{i}" if ch == "1" else f"xt{i}"
                lines.append(f"MN{k}_{i} a{k} {gate} VSS VSS sg13_lv_nmos W=0.60u L=0.13u")
    return "\n".join(lines + [".ENDS", ""])


# --- OR plane ----------------------------------------------------------------------------------
# One tile is one output line b (vertical Metal1) by one product row c (horizontal GatPoly, from
# zapla_ifc). Ground is a horizontal N+ strip on the row's top edge, half in each row, so rows
# mirrored about it share it. The pull-down is a vertical tab from the strip across c to the drain.
#   y: drain Cont 0.22..0.38 | Cnt.f | c 0.49..0.62 | Gat.d | strip 0.69..0.84 (half)
#   x: tab 0.11..0.61 (W 0.50), Act.b 0.22 to the next column's; b on Metal1 0.28..0.44.
OR_W = 0.72
C_Y = (0.49, 0.62)
OR_TAB = (0.11, 0.61)
OR_KINDS = {"1": "zapla_or_1", "0": "zapla_or_0"}
OR_TAP_W = TAP_H           # the tap column is the AND tap row turned on its side


def or_tile(kind: str) -> CellDraw:
    """'1': product in the output, NMOS from b to ground gated by c; '0': lines only."""
    if kind not in OR_KINDS:
        raise DesignError(f"unknown OR-plane personality character {kind!r}: use 1 or 0")
    c = CellDraw(OR_KINDS[kind], 0.48, frame=False)
    c.w = OR_W
    c.rect("prBoundary", 0, 0, OR_W, ROW_H)
    c.rect("GatPoly", 0, C_Y[0], OR_W, C_Y[1])
    c.rect("Activ", 0, ROW_H - STRIP_HW, OR_W, ROW_H)
    xm = (OR_TAB[0] + OR_TAB[1]) / 2
    c.rect("Metal1", xm - 0.08, 0, xm + 0.08, ROW_H)
    if kind == "1":
        yc = C_Y[0] - rule("Cnt.f") - 0.08
        c.rect("Activ", OR_TAB[0], yc - 0.08 - rule("Cnt.c"), OR_TAB[1], ROW_H)
        c.cont(xm, yc)
    return c


def _or_rows(n_rows: int, gap_every: int | None = None):
    """(y of row k, mirrored?) : even rows as drawn (strip on top), odd rows mirrored about their
    bottom edge so that they share the strip with the row below. With gap_every, a TAP_H gap
    after every gap_every rows keeps row k level with AND-plane row k (its tap rows)."""
    gap = lambda k: TAP_H * (k // gap_every) if gap_every else 0.0
    return [(round(k * ROW_H + gap(k), 3), k % 2 == 1) for k in range(n_rows)]


def or_plane(cols: list[str], name: str = "zapla_or_plane", gap_every: int | None = None) -> db.Layout:
    """Tile an OR plane: cols[k] is product k's row of 1/0 over the outputs. A tap column on the
    left (strip ends, ptaps, VSS) with the c pins beyond it, and b pins below the plane.
    gap_every (even): a gap as tall as an AND tap row after every gap_every product rows."""
    if gap_every is not None and (gap_every < 2 or gap_every % 2):
        raise DesignError(f"OR plane: gap_every {gap_every} must be even (rows pair on a strip)")
    if not cols or len({len(r) for r in cols}) != 1:
        raise DesignError("OR plane: rows must be non-empty and all of one width")
    bad = sorted({ch for r in cols for ch in r} - set(OR_KINDS))
    if bad:
        raise DesignError(f"unknown OR-plane personality character(s) {bad}: use 1 or 0")
    n_out, n_rows = len(cols[0]), len(cols)
    ly = db.Layout()
    ly.dbu = T.DBU
    top = ly.create_cell(name)
    tiles = {k: _copy(ly, or_tile(k)) for k in OR_KINDS}
    box, li = _drawer(ly, top)
    x0 = 0.84 + OR_TAP_W          # pin column (0.84) then tap column, then the tiles
    rows_y = _or_rows(n_rows, gap_every)
    h = rows_y[-1][0] + ROW_H
    for k, (y, mirror) in enumerate(rows_y):
        for j, ch in enumerate(cols[k]):
            x = x0 + j * OR_W
            t = db.Trans(0, True, _um(x), _um(y + ROW_H)) if mirror else db.Trans(_um(x), _um(y))
            top.insert(db.CellInstArray(tiles[ch].cell_index(), t))
        # c crosses the tap column and ends in a poly contact and Metal1 pad, labelled
        cy = y + (ROW_H - (C_Y[0] + C_Y[1]) / 2 if mirror else (C_Y[0] + C_Y[1]) / 2)
        # c from its pad across the tap column, and Gat.c (0.18) past the last column's tab
        box("GatPoly", 0.42, cy - 0.065, x0 + n_out * OR_W + 0.10, cy + 0.065)
        box("GatPoly", 0.27, cy - 0.15, 0.57, cy + 0.15)
        box("Cont", 0.34, cy - 0.08, 0.50, cy + 0.08)
        for kk in ("Metal1", "Metal1.pin"):
            box(kk, 0.22, cy - 0.13, 0.62, cy + 0.13)
        top.shapes(li["Metal1.text"]).insert(db.Text(f"c{k}", db.Trans(_um(0.42), _um(cy))))
    # strips: every row boundary with a strip (top of even rows), ends contacted in the tap column
    strips = [rows_y[k][0] + ROW_H for k in range(0, n_rows, 2)]   # shared by rows 2i and 2i+1
    tx = 0.84
    for ys in strips:
        lo, hi = ys - STRIP_HW, ys + STRIP_HW
        for x1, x2 in ((tx, tx + STUB), (tx + OR_TAP_W - STUB, x0)):
            box("Activ", x1, lo, x2, hi)
        xm = tx + OR_TAP_W / 2
        box("Activ", xm - STUB / 2, lo, xm + STUB / 2, hi)
        box("pSD", xm - 0.35, lo - rule("pSD.c1"), xm + 0.35, hi + rule("pSD.c1"))
        for xc in (tx + STUB / 2, xm, tx + OR_TAP_W - STUB / 2):
            box("Cont", xc - 0.08, ys - 0.08, xc + 0.08, ys + 0.08)
        # outer half of a strip at the plane's top edge, and past the last column (Act.c)
        box("Activ", x0, lo, x0 + n_out * OR_W + STRIP_HW, hi)
    box("Metal1", tx + 0.02, -STRIP_HW, tx + OR_TAP_W - 0.02, h + STRIP_HW)
    box("Metal1.pin", tx + 0.02, -STRIP_HW, tx + OR_TAP_W - 0.02, h + STRIP_HW)
    top.shapes(li["Metal1.text"]).insert(db.Text("VSS", db.Trans(_um(tx + OR_TAP_W / 2), _um(h / 2))))
    for j in range(n_out):
        xm = x0 + j * OR_W + (OR_TAB[0] + OR_TAB[1]) / 2
        box("Metal1", xm - 0.08, -0.6, xm + 0.08, h)     # through the gaps too
        box("Metal1.pin", xm - 0.08, -0.6, xm + 0.08, -0.2)
        top.shapes(li["Metal1.text"]).insert(db.Text(f"b{j}", db.Trans(_um(xm), _um(-0.4))))
    return ly


def or_plane_cdl(cols: list[str], name: str = "zapla_or_plane") -> str:
    """The OR plane's netlist from the personality: product k in output j puts an NMOS from b<j>
    to VSS gated by c<k>."""
    n_out = len(cols[0])
    ports = [f"c{k}" for k in range(len(cols))] + [f"b{j}" for j in range(n_out)] + ["VSS"]
    lines = [f"* {name}: OR plane generated from the personality", f".SUBCKT {name} {' '.join(ports)}"]
    for k, r in enumerate(cols):
        for j, ch in enumerate(r):
            if ch == "1":
                lines.append(f"MN{k}_{j} b{j} c{k} VSS VSS sg13_lv_nmos W=0.50u L=0.13u")
    return "\n".join(lines + [".ENDS", ""])
