"""Tile a personality into a PLA array with its periphery: input buffers, AND plane, the driver
column, OR plane, output buffers, delay chain, taps and supplies.

Floorplan (y up; docs/array.md says why):

    planes:  [AND plane][driver column][OR plane]          abutted, their rows level
    channel: Metal3 tracks, one per net, joining the bottom row to the planes and the column
    row 0:  [tap][inbuf x n_in][dlychain][inv_2][outbuf x n_out][fill][tap]   (mirrored: VSS on top)

- The AND plane's pins are below it (pins_below); the driver column (zapla.cells.column) abuts
  its right edge, its tap rows level with the AND plane's; the OR plane's rows are level with the
  AND plane's (gap_every), so product k's line a_k reaches its driver and the driver's c_k the
  OR plane's gate line by abutment (a Metal1 bridge onto each c pad).
- The column's tap rows' CLK and clkd bars are joined by Metal2 lines over the AND plane's last
  column and reach the channel on Metal4; clkd = !clkd_b comes from one zapla_inv_2 after the
  delay chain in row 0.
- Supplies: Metal2 spines over row 0's left tap: VSS to every AND tap row's band (which the
  column's tap rows carry on to its VSS ties and straps), VDD on Metal3 to every column VDD
  strap; the OR plane's VSS tap column reaches row 0's VSS rail straight down on Metal1, which
  the channel leaves free.

The LVS netlist comes from the personality and the cells' independently written schematics,
never from this layout.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zapla import tech as T
from zapla.cells import DLYCHAIN_STAGES, build
from zapla.cells import array as A
from zapla.cells.draw import DesignError
from zapla.cells.drvcol import STRAP        # the column's Metal2 supply straps
from zapla.cells.route import (END, PAD_L, PAD_W, PITCH, SPACE, VH, WIRE, Landing, Wiring,
                               _box, _region, landings, pick_columns, pin_box, snap)

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "schematics"
H = T.ROW_H
TRACK = T.TRACK
VARIANTS = ("condeval", "blair")      # the driver column's tiles: zapla_drv, zapla_drv_blair
FILLS = (("zapla_fill_8", 3.84), ("zapla_fill_4", 1.92), ("zapla_fill_2", 0.96), ("zapla_fill_1", 0.48))
TAP, TAP_W = "zapla_tap", 0.96
MAX_IN, MAX_ROWS = 16, 256


@dataclass
class Array:
    name: str
    layout: db.Layout
    cdl: str
    size: tuple            # (width, height) um of the boundary
    info: dict = field(default_factory=dict)

    def write(self, gds: Path, cdl: Path | None = None) -> None:
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        if cdl:
            cdl.write_text(self.cdl)


def check_personality(and_rows: list[str], or_rows: list[str]) -> None:
    if not and_rows or len(and_rows) != len(or_rows):
        raise DesignError("personality: one AND row and one OR row per product term, at least one")
    if len({len(r) for r in and_rows}) != 1 or len({len(r) for r in or_rows}) != 1:
        raise DesignError("personality: rows of one plane must all have the same width")
    bad = sorted({c for r in and_rows for c in r} - set(A.AND_KINDS))
    if bad:
        raise DesignError(f"unknown AND-plane personality character(s) {bad}: use 1, 0 or -")
    bad = sorted({c for r in or_rows for c in r} - set(A.OR_KINDS))
    if bad:
        raise DesignError(f"unknown OR-plane personality character(s) {bad}: use 1 or 0")
    if len(and_rows[0]) > MAX_IN:
        raise DesignError(f"{len(and_rows[0])} inputs: at most {MAX_IN} (the critical path is "
                          f"benched with {MAX_IN} pull-downs on a product line)")
    if len(and_rows) > MAX_ROWS:
        raise DesignError(f"{len(and_rows)} product terms: at most {MAX_ROWS}")


# --- cells and their pins ----------------------------------------------------------------------
class Lib:
    """Row cells copied into the macro's layout once, with their widths and pin landings."""

    def __init__(self, ly: db.Layout):
        self.ly, self.cells, self.draws, self.lands = ly, {}, {}, {}

    def cell(self, name: str) -> db.Cell:
        if name not in self.cells:
            d = build(name)
            c = self.ly.create_cell(name)
            c.copy_tree(d.top)
            self.cells[name], self.draws[name] = c, d
        return self.cells[name]

    def width(self, name: str) -> float:
        self.cell(name)
        return self.draws[name].w

    def landings(self, name: str, pin: str) -> list[Landing]:
        if (name, pin) not in self.lands:
            self.cell(name)
            # on a 0.02 um grid: the macro needs one place per pin, not every one (4 x faster)
            self.lands[(name, pin)] = landings(self.draws[name].top, pin, step=0.02)
        return self.lands[(name, pin)]

    def pin_centre(self, name: str, pin: str) -> tuple[float, float]:
        self.cell(name)
        b = pin_box(self.draws[name].top, pin)
        return b.center().x * T.DBU, b.center().y * T.DBU


def _place(top: db.Cell, cell: db.Cell, x: float, y: float, mirror: bool) -> None:
    """Lower-left boundary corner at (x, y); mirror: about the row's horizontal axis."""
    t = db.Trans(0, True, round(x / T.DBU), round((y + H) / T.DBU)) if mirror else \
        db.Trans(round(x / T.DBU), round(y / T.DBU))
    top.insert(db.CellInstArray(cell.cell_index(), t))


def _row_y(y_cell: float, y_row: float, mirror: bool) -> float:
    return round(y_row + (H - y_cell if mirror else y_cell), 3)


def _fill(lib: Lib, top: db.Cell, x: float, x_end: float, y: float, mirror: bool) -> None:
    gap = round(x_end - x, 3)
    n = round(gap / T.SITE_W)
    if gap < -1e-9 or abs(n * T.SITE_W - gap) > 1e-6:
        raise DesignError(f"row gap {gap} um at x {x} is not whole sites")
    for name, w in FILLS:
        while x_end - x > w - 1e-6:
            _place(top, lib.cell(name), x, y, mirror)
            x = round(x + w, 3)


def _up(x: float, x0: float) -> float:
    """x rounded up to the site grid of a row that starts at x0."""
    return round(x0 + math.ceil(round((x - x0) / T.SITE_W, 6)) * T.SITE_W, 3)


def planes_of(p) -> tuple[list[str], list[str]]:
    """AND rows and OR rows of a Personality (zapla.pla.personality): an output '1' puts the
    term in that output's OR line; any other output character leaves it out, and a row with no
    '1' (an off-set or don't-care row of an fr/fd type) is no product term."""
    bad = sorted({c for _, o in p.cubes for c in o} - set("01-~"))
    if bad:
        raise DesignError(f"{p.file}: output character(s) {bad} in a personality to tile")
    terms = [(i, "".join("1" if c == "1" else "0" for c in o)) for i, o in p.cubes if "1" in o]
    return [i for i, _ in terms], [o for _, o in terms]


# --- the array ------------------------------------------------------------------------------------
CHAIN = "zapla_dlychain"     # the conditional-evaluation clock delay (zapla.cells.DLYCHAIN_STAGES)
CLKD_INV = "zapla_inv_2"     # the column's delayed clock clkd = !clkd_b: one inverter, every line
CLK_X = (0.0, -0.41)         # x from the AND plane's right edge of the Metal2 lines that join the
                             # column's tap rows' clock bars (CLK, clkd), over the AND plane's
                             # last column (which has no Metal2), 0.41 apart


def tile(and_rows: list[str], or_rows: list[str], variant: str = "condeval",
         name: str = "zapla_pla", tmr: bool = False) -> Array:
    """The array with its periphery; with `tmr`, a zapla_tmrdff per output in rows below row 0
    (see _tmr_plan), and the macro's outputs OUT<j> are the voted flop outputs."""
    from zapla.cells import column as COL
    check_personality(and_rows, or_rows)
    if tmr and len(or_rows[0]) > MAX_TMR_OUT:
        raise DesignError(f"{len(or_rows[0])} outputs with TMR: at most {MAX_TMR_OUT} (their lines "
                          f"and CLK run on Metal3 tracks over row 0, {MAX_TMR_OUT + 1} of them)")
    if variant not in VARIANTS:
        raise DesignError(f"unknown driver variant {variant!r}: condeval or blair")
    n_in, n_out, n_p = len(and_rows[0]), len(or_rows[0]), len(and_rows)
    pad = n_p % 2                           # the column's tiles hold two rows
    ly = db.Layout()
    ly.dbu = T.DBU
    top = ly.create_cell(name)
    lib = Lib(ly)
    wr = Wiring(ly, top)
    chain = CHAIN
    condeval = variant == "condeval"

    # -- x plan: AND plane | driver column | OR plane, abutted; row 0 from left of the AND plane --
    w_and = n_in * A.AND_W
    _, col, cinfo = COL.column(n_p, variant, name=f"{name}_col", ly=ly)
    w_col = cinfo["width"]
    x_or = round(w_and + w_col, 3)
    or_w = 0.84 + A.OR_TAP_W + n_out * A.OR_W
    x_r0 = -(TAP_W + 0.48)                                   # row 0 starts left of the AND plane
    x_vss, x_vdd = (round(x_r0 + x, 3) for x in TMR_SPINES)  # supply spines over row 0's left tap
    x_inbuf = [round(x_r0 + TAP_W + i * lib.width("zapla_inbuf"), 3) for i in range(n_in)]
    inbuf_end = round(x_r0 + TAP_W + n_in * lib.width("zapla_inbuf"), 3)

    # -- row 0 (under everything): inbufs, the delay chain and its inverter, outbufs ---------------
    x = inbuf_end
    row0 = [(TAP, x_r0)] + [("zapla_inbuf", xi) for xi in x_inbuf]
    if condeval:
        x_dly = x
        row0.append((chain, x_dly))
        x_inv = round(x_dly + lib.width(chain), 3)
        row0.append((CLKD_INV, x_inv))
        x = round(x_inv + lib.width(CLKD_INV), 3)
    w_ob = lib.width("zapla_outbuf")
    x_ob0 = x
    row0 += [("zapla_outbuf", round(x_ob0 + j * w_ob, 3)) for j in range(n_out)]
    # its drops: one landing per pin, Metal2 columns PITCH apart and clear of the spines
    want = []
    for i, xc in enumerate(x_inbuf):
        want += [(f"xt{i}", xc, lib.landings("zapla_inbuf", "XT")),
                 (f"xc{i}", xc, lib.landings("zapla_inbuf", "XC"))]
    for j in range(n_out):
        xc = round(x_ob0 + j * w_ob, 3)
        want += [(f"b{j}", xc, lib.landings("zapla_outbuf", "B")),
                 (f"CLK@ob{j}", xc, lib.landings("zapla_outbuf", "CLK"))]
        if tmr:                    # the output line down to its flop (a track over row 0)
            want.append((f"pla{j}", xc, lib.landings("zapla_outbuf", "OUT")))
    if condeval:
        want += [("CLK@dly", x_dly, lib.landings(chain, "CLK")),
                 ("clkd_b", x_dly, lib.landings(chain, "CLKD_B")),
                 ("clkd_b@inv", x_inv, lib.landings(CLKD_INV, "A")),
                 ("clkd", x_inv, lib.landings(CLKD_INV, "Y"))]
    low = pick_columns(want, taken=[x_vss, x_vdd])

    # -- the column's clock drops: on each clock bar of its lowest tap row, a place whose Via1 and
    # Metal2 keep Mn.b from the tap row's strip straps
    p2 = cinfo["pair"]
    straps = [round((x1 + x2) / 2, 3) for _, x1, x2 in p2.strips]
    col_drop = {}
    for net, (b1, b2) in cinfo["bars"].items():
        spots = [round(b1 + 0.05 * k, 3) for k in range(int((b2 - b1) / 0.05) + 1)]
        ok = [xx for xx in spots if all(abs(xx - s) >= PAD_W / 2 + SPACE + STRAP / 2 for s in straps)
              and xx >= b1 + 0.145 - 1e-9 and xx <= b2 - 0.145 + 1e-9 and xx > 0.6]
        if not ok:
            raise DesignError(f"driver column: no place on its {net} bar for a via stack")
        col_drop[net] = ok[0]

    # -- channel tracks: the input lines share tracks where their spans do not meet (left-edge
    # packing); outputs and clocks, which span the planes, take one each above them
    line_x = {nm: round((x1 + x2) / 2, 3) for i in range(n_in) for nm, x1, x2 in A._lines(i)}
    spans = sorted((min(low[n].x, line_x[n]), max(low[n].x, line_x[n]), n) for n in line_x)
    ends, track_of = [], {}
    for lo, hi, n in spans:
        t = next((t for t, e in enumerate(ends) if e + 2 * END + SPACE <= lo), len(ends))
        ends[t:t + 1] = [hi]
        track_of[n] = t
    rest = [f"b{j}" for j in range(n_out)] + ["CLK"] + (["clkd_b", "clkd"] if condeval else [])
    track_of.update({n: len(ends) + t for t, n in enumerate(rest)})
    track_y = {n: round(H + 0.60 + t * TRACK, 3) for n, t in track_of.items()}
    y_and = round(max(track_y.values()) + TRACK, 3)
    y_col = round(y_and + A.ROW_H, 3)                         # the AND plane's pin row is below it
    y_or = round(y_and + A.and_row_y(0, pins_below=True), 3)

    g = _route(lib, n_in, n_out, n_p, pad, track_y, y_and, y_col, y_or, w_and, x_or, or_w, x_r0, row0,
               {k: v for k, v in low.items() if not k.startswith("pla")}, x_vss, x_vdd, cinfo,
               col_drop, condeval)
    if tmr:
        g["tmr"] = _tmr_plan(lib, g["nets"], n_out, x_r0, g["row0"], low, g["y_top"])
    bad = g["nets"].conflicts()
    if bad:
        raise DesignError("the macro's wiring has nets too close: " + "; ".join(bad[:4]))

    # -- place: AND plane (pins below), the driver column, OR plane -------------------------------
    and_ly = A.and_plane(and_rows, f"{name}_and", pins_below=True, pad_rows=pad)
    or_ly = A.or_plane(or_rows, f"{name}_or", gap_every=16)
    for sub, nm, x, y in ((and_ly, f"{name}_and", 0.0, y_and), (or_ly, f"{name}_or", x_or, y_or)):
        c = ly.create_cell(nm)          # by name: a plane whose tiles are not all used has
        c.copy_tree(sub.cell(nm))       # those tile cells as extra top cells
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(round(x / T.DBU), round(y / T.DBU))))
    top.insert(db.CellInstArray(col.cell_index(), db.Trans(round(w_and / T.DBU), round(y_col / T.DBU))))
    # -- place: row 0, mirrored: VDD rail at y 0, VSS rail at y H beside the channel --------------
    x = x_r0
    for c, xc in g["row0"]:
        _fill(lib, top, x, xc, 0.0, True)
        _place(top, lib.cell(c), xc, 0.0, True)
        x = round(xc + lib.width(c), 3)
    x_right = x
    y_low = 0.0
    if tmr:
        t = g["tmr"]
        for r, cells in enumerate(t["rows"]):
            y, mirror = -(r + 1) * H, r % 2 == 1
            x = x_r0
            for c, xc in cells:
                _fill(lib, top, x, xc, y, mirror)
                _place(top, lib.cell(c), xc, y, mirror)
                x = round(xc + lib.width(c), 3)
        y_low = -len(t["rows"]) * H
        x_right = max(x_right, t["x_right"])
    g["nets"].flush(wr)
    # c of every product: the column's Metal1 on to the OR plane's c pads; the column's VSS bars
    # on to the OR plane's tap column (Metal1, which the nets' checks do not cover)
    COL.bridge(lambda layer, x1, y1, x2, y2: wr.box(layer, x1, y1 + y_col, x2, y2 + y_col), n_p, x_or)
    # -- pins (labels on Metal1) ----------------------------------------------------------------
    for i, xc in enumerate(x_inbuf):
        px, py = lib.pin_centre("zapla_inbuf", "A")
        wr.label(f"IN{i}", xc + px, _row_y(py, 0, True))
    for j in range(n_out):
        if tmr:
            wr.label(f"OUT{j}", *g["tmr"]["q"][j])
            continue
        px, py = lib.pin_centre("zapla_outbuf", "OUT")
        wr.label(f"OUT{j}", x_ob0 + j * w_ob + px, _row_y(py, 0, True))
    px, py = lib.pin_centre("zapla_outbuf", "CLK")
    wr.label("CLK", x_ob0 + px, _row_y(py, 0, True))
    wr.label("VDD", x_vdd, 0.0)
    wr.label("VSS", x_vss, H)
    x_left = min(x_r0, -A.STRIP_HW)
    y_hi = max(g["y_top"], y_or + _or_height(n_p),
               y_and + A.and_tap_rows_y(n_p + pad, pins_below=True)[-1] + A.TAP_H)
    size = (round(x_right - x_left, 3), round(y_hi - y_low + 2 * T.RAIL_HW, 3))
    wr.box("prBoundary", x_left, y_low - T.RAIL_HW, x_right, y_hi + T.RAIL_HW)
    info = dict(n_in=n_in, n_out=n_out, n_p=n_p, variant=variant, stages=DLYCHAIN_STAGES,
                column_width=w_col, driver_um2_per_line=round(w_col * A.ROW_H, 3),
                width=size[0], height=size[1], area=round(size[0] * size[1], 2), tmr=tmr,
                tmr_rows=len(g["tmr"]["rows"]) if tmr else 0,
                origin=(round(x_left, 3), round(y_low - T.RAIL_HW, 3)))
    return Array(name, ly, netlist(and_rows, or_rows, variant, name, tmr), size, info)


def _route(lib, n_in, n_out, n_p, pad, track_y, y_and, y_col, y_or, w_and, x_or, or_w, x_r0, row0,
           low, x_vss, x_vdd, cinfo, col_drop, condeval) -> dict:
    """Every wire of the macro, recorded by net (nothing drawn yet)."""
    from zapla.cells import drvcol as D
    from zapla.cells import column as COL
    nets = Nets()
    row0 = row0 + [(TAP, _up(max(row0[-1][1] + lib.width(row0[-1][0]), x_or + or_w + 0.3), x_r0))]
    for key, l in low.items():
        net = key.split("@")[0]
        pad_ = l.pad and (l.pad[0], _row_y(l.pad[1], 0, True), l.pad[2], _row_y(l.pad[3], 0, True))
        nets.wr(net).pin_drop(l.x, _row_y(l.y, 0, True), pad_, track_y[net])

    # upper ends of the channel nets, on Metal4: AND plane pins, OR plane b pins, column clocks
    for i in range(n_in):
        for nm, x1, x2 in A._lines(i):
            x, y = round((x1 + x2) / 2, 3), round(y_and + A.ROW_H / 2, 3)
            w = nets.wr(nm)
            w.stack(x, y, 1, 4)
            w.wire("Metal4", x, y, x, track_y[nm])
            w.via(3, x, track_y[nm])
    for j in range(n_out):
        x = round(x_or + 0.84 + A.OR_TAP_W + j * A.OR_W + (A.OR_TAB[0] + A.OR_TAB[1]) / 2, 3)
        y = round(y_or - 0.40, 3)
        w = nets.wr(f"b{j}")
        w.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        w.stack(x, y, 1, 4)
        w.wire("Metal4", x, y, x, track_y[f"b{j}"])
        w.via(3, x, track_y[f"b{j}"])
    # the column's clocks: its tap rows' bars (Metal1) joined by a Metal2 line each over the AND
    # plane's last column, a Metal3 stub per tap row from the line to a via stack on the bar; the
    # lowest tap row's stack goes on up to Metal4, down to the clock's channel track
    taps = [round(y_col + t, 3) for t in cinfo["taps"]]
    for net, key in (("CLK", "CLK"), ("clkd", "clkd")):
        if key not in cinfo["bars"]:
            continue
        xl = round(w_and + CLK_X[0 if net == "CLK" else 1], 3)
        xs = round(w_and + col_drop[net], 3)
        w = nets.wr(net)
        yb = [round(t + D.BAR_Y[key], 3) for t in taps]
        for y in yb:
            w.via(1, xs, y)
            w.box("Metal1", xs - 0.145, y - 0.13, xs + 0.145, y + 0.13)
            w.via(2, xs, y)
            w.pad("Metal2", xs, y)
            w.wire("Metal3", xl, y, xs, y)
            w.via(2, xl, y)
        w.wire("Metal2", xl, yb[0], xl, yb[-1])
        w.via(3, xs, yb[0])
        w.wire("Metal4", xs, yb[0], xs, track_y[net])
        w.via(3, xs, track_y[net])

    # the channel's tracks: from the leftmost to the rightmost via on each
    for net, y in track_y.items():
        xs = [x for (v, x, yy) in nets.vias.get(net, []) if v in ("Via2", "Via3") and abs(yy - y) < 1e-6]
        if xs:
            nets.wr(net).wire("Metal3", min(xs), y, max(xs), y)

    # supplies: Metal2 spines over row 0's left tap; VSS joins every AND tap row's band (Metal1,
    # which the column's tap rows carry on to its VSS ties and straps); VDD joins, on Metal3 in
    # every column tap row, each of the column's VDD straps
    y_top = round(y_col + cinfo["taps"][-1] + A.TAP_H, 3)
    and_taps = [round(y_and + ty + A.TAP_H / 2, 3) for ty in A.and_tap_rows_y(n_p + pad, pins_below=True)]
    vss, vdd = nets.wr("VSS"), nets.wr("VDD")
    # (on Metal3 to a via stack on the band's own left end: Metal1 at the spine would stand
    # within M1.b of the rail a block's row brings to the macro's left edge)
    vss.wire("Metal2", x_vss, H, x_vss, max(and_taps))
    vss.via(1, x_vss, H)
    x_band = 0.0                                      # on the AND plane's band (from -STRIP_HW)
    for yc in and_taps:
        vss.via(2, x_vss, yc)
        vss.wire("Metal3", x_vss, yc, x_band, yc)
        vss.via(2, x_band, yc)
        vss.pad("Metal2", x_band, yc)
        vss.via(1, x_band, yc)
    vstraps = [round(w_and + (x1 + x2) / 2, 3) for net, x1, x2 in cinfo["pair"].strips if net == "VDD"]
    y_v = [round(y_col + t + VDD_BAR_Y, 3) for t in cinfo["taps"]]
    # on row 0's VDD rail at the TMR rows' VDD spine's place (the same via when there are TMR
    # rows, which the spine then continues down to)
    vdd.wire("Metal2", x_vdd, 0.0, x_vdd, max(y_v))
    vdd.via(1, x_vdd, 0.0)
    for y in y_v:
        vdd.wire("Metal3", x_vdd, y, max(vstraps), y)
        vdd.via(2, x_vdd, y)
        for xv in vstraps:
            vdd.via(2, xv, y)
    tx = x_or + 0.84                                  # the OR plane's tap column, down to row 0
    vss.box("Metal1", tx + 0.02, H, tx + A.OR_TAP_W - 0.02, y_or + 0.01)
    return dict(nets=nets, x_or=x_or, row0=row0, y_top=y_top)


VDD_BAR_Y = 0.35             # the VDD Metal3 in a column tap row: below its ties' Via1 (0.70)


# --- TMR rows: a zapla_tmrdff per output below row 0 ---------------------------------------------
TMR = "zapla_tmrdff"
TMR_SPINES = (0.25, 0.70)    # x in the rows' left tap: the VSS and VDD spines (Metal2, 0.41 apart)
TMR_TRACKS = [round(0.60 + t * TRACK, 3) for t in range(10)]   # Metal3 over row 0 (its cells have
MAX_TMR_OUT = len(TMR_TRACKS) - 1                              # no Metal2/3): outputs, then CLK


def _tmr_sites(lib: Lib, pin: str) -> list:
    """Places on a zapla_tmrdff pin for a Via1-Via3 stack whose Metal2 and Metal3 pads keep Mn.b
    from the cell's own Metal2 and Metal3 (its internal wiring). CLK has none: its pin is reached
    through the cell's own CLK riser on Metal3 (Via3 onto a pad over it), see _tmr_clk_site."""
    lib.cell(TMR)
    c = lib.draws[TMR].top
    inner = _region(c, "Metal2") + _region(c, "Metal3")
    keep = round(SPACE / T.DBU) - 1
    out = []
    for l in lib.landings(TMR, pin):
        pad = db.Region(_box(l.x - PAD_W / 2, l.y - PAD_L / 2, l.x + PAD_W / 2, l.y + PAD_L / 2))
        if (pad.sized(keep) & inner).is_empty():
            out.append(l)
    if not out:
        raise DesignError(f"{TMR}: no place on pin {pin} for a via stack clear of its wiring")
    return out


def _tmr_clk_sites(lib: Lib) -> list[tuple[float, float, tuple, tuple]]:
    """Places on the cell's Metal2 CLK line (zapla.cells.tmr.CLK_Y, zapla_dff's own clock line
    joined across the cell) for Via2 and Via3: a horizontal Metal2 pad on the line that keeps Mn.b
    from the cell's other Metal2, and a Metal3 pad that keeps Mn.b from all its Metal3 (the CLK
    pin itself lies under other nets' Metal2 and Metal3). Returns (x, y, m2 pad, m3 pad)."""
    from zapla.cells.tmr import CLK_Y
    lib.cell(TMR)
    c = lib.draws[TMR].top
    m2, m3 = _region(c, "Metal2"), _region(c, "Metal3")
    y = CLK_Y
    line = [p for p in m2.each() if p.bbox().contains(db.Point(round(lib.width(TMR) / 2 / T.DBU), round(y / T.DBU)))]
    if len(line) != 1:
        raise DesignError(f"{TMR}: no Metal2 CLK line at y {y}")
    others = m2 - db.Region(line[0])
    keep = round(SPACE / T.DBU) - 1
    out = []
    x = 0.5
    while x < lib.width(TMR) - 0.5:
        h = (x - PAD_L / 2, y - PAD_W / 2, x + PAD_L / 2, y + PAD_W / 2)
        v = (x - PAD_W / 2, y - PAD_L / 2, x + PAD_W / 2, y + PAD_L / 2)
        if (db.Region(_box(x - VH, y - VH, x + VH, y + VH)) - db.Region(line[0])).is_empty() and \
                (db.Region(_box(*h)).sized(keep) & others).is_empty():
            for m3pad in (v, h):
                if (db.Region(_box(*m3pad)).sized(keep) & m3).is_empty():
                    out.append((round(x, 3), y, h, m3pad))
                    break
        x = round(x + 0.05, 3)
    if not out:
        raise DesignError(f"{TMR}: no place on its CLK line for a via stack")
    return out


def _tmr_plan(lib: Lib, nets: "Nets", n_out: int, x_r0: float, row0: list, low: dict,
              h_above: float) -> dict:
    """Rows below row 0 holding one zapla_tmrdff per output, and their wiring, into `nets`.

    Row r spans y -(r+1)H..-rH; row 0 of the flops is unmirrored, so its VDD rail is row 0's
    (y 0), and alternate rows are mirrored (shared rails). Each row: tap, flops side by side,
    filler, tap, as wide as row 0 (wider only if one flop does not fit). Output line pla<j> drops
    on Metal2 from its zapla_outbuf's OUT to its Metal3 track over row 0; CLK's existing column
    at outbuf 0 is extended down to the CLK track. From the tracks, Metal4 drops reach each
    flop's D (Via1-Via3 stack; a Metal4 jog along the flop's row where the pin's columns are
    taken by the rows above) and CLK (Via3 onto its riser); Metal4 crosses the flops above,
    which use Metal1-Metal3 only. Q gets a stack up to a Metal4 pad: the macro's output pin.
    Supplies: two Metal2 spines over the rows' left taps join every rail to row 0's."""
    w_t = lib.width(TMR)
    x0_end = round(row0[-1][1] + TAP_W, 3)             # row 0's right edge
    # flops per row: the count that gives the least added area, the macro widened if it pays
    # (the array above keeps its width; its right side then holds filler only)
    best = None
    for per in range(1, n_out + 1):
        end = max(x0_end, _up(x_r0 + 2 * TAP_W + per * w_t, x_r0))
        cost = (end - x0_end) * h_above + (end - x_r0) * math.ceil(n_out / per) * H
        if best is None or cost < best[0] - 1e-9:
            best = (cost, per, end)
    _, per, x_end = best
    n_rows = math.ceil(n_out / per)
    slack = round(x_end - x_r0 - 2 * TAP_W - per * w_t, 3)
    rows, where = [], {}
    for r in range(n_rows):
        js = list(range(r * per, min(n_out, (r + 1) * per)))
        # rows shifted by whole sites against each other where there is room, so the Metal4
        # drops of a lower row pass the stacks of the row above
        shift = round((r % (int(slack / T.SITE_W + 1e-6) + 1)) * T.SITE_W, 3)
        cells = [(TAP, x_r0)]
        for m, j in enumerate(js):
            x = round(x_r0 + TAP_W + shift + m * w_t, 3)
            cells.append((TMR, x))
            where[j] = (r, x)
        cells.append((TAP, round(x_end - TAP_W, 3)))
        rows.append(cells)

    track = {f"pla{j}": TMR_TRACKS[j] for j in range(n_out)}
    track["CLK"] = TMR_TRACKS[n_out]
    # output lines: Metal2 from the outbuf's OUT landing to the track; CLK: outbuf 0's column on
    for j in range(n_out):
        l = low[f"pla{j}"]
        pad = l.pad and (l.pad[0], _row_y(l.pad[1], 0, True), l.pad[2], _row_y(l.pad[3], 0, True))
        nets.wr(f"pla{j}").pin_drop(l.x, _row_y(l.y, 0, True), pad, track[f"pla{j}"])
    lc = low["CLK@ob0"]
    w = nets.wr("CLK")
    w.wire("Metal2", lc.x, _row_y(lc.y, 0, True), lc.x, track["CLK"])
    w.via(2, lc.x, track["CLK"])
    ends = {n: [l.x] for n, l in (("CLK", lc), *((f"pla{j}", low[f"pla{j}"]) for j in range(n_out)))}

    d_sites = _tmr_sites(lib, "D")
    q_sites = _tmr_sites(lib, "Q")
    clk_sites = _tmr_clk_sites(lib)
    m4 = []                     # (net, x1, y1, x2, y2) of Metal4 drawn so far
    keep = SPACE - 1e-6

    def free(net, box):
        return all(n == net or box[0] - keep >= b[2] or b[0] - keep >= box[2] or
                   box[1] - keep >= b[3] or b[1] - keep >= box[3] for n, *b in m4)

    def m4_box(x, y1, y2):
        lo, hi = sorted((y1, y2))
        return (x - WIRE / 2, lo - END, x + WIRE / 2, hi + END)

    q_pins = {}
    for j in sorted(where, key=lambda j: where[j][0]):          # upper rows first
        r, x0 = where[j]
        y_row, mirror = -(r + 1) * H, r % 2 == 1
        # Q: a stack to a Metal4 pad (the pin), at the site nearest the pin's middle
        l = sorted(q_sites, key=lambda l: abs(l.y - 2.52))[0]
        qx, qy = round(x0 + l.x, 3), _row_y(l.y, y_row, mirror)
        w = nets.wr(f"OUT{j}")
        if l.pad:
            w.box("Metal1", l.pad[0] + x0, _row_y(l.pad[1], y_row, mirror), l.pad[2] + x0,
                  _row_y(l.pad[3], y_row, mirror))
        w.stack(qx, qy, 1, 4)
        w.pad("Metal4", qx, qy)
        m4.append((f"OUT{j}", qx - PAD_W / 2, qy - PAD_L / 2, qx + PAD_W / 2, qy + PAD_L / 2))
        q_pins[j] = (qx, qy)
        # CLK: Via2 on a pad on the cell's CLK line, Via3, Metal4 up to the CLK track
        for cx, cy, m2pad, m3pad in sorted(clk_sites, key=lambda t: abs(t[0] - clk_sites[len(clk_sites) // 2][0])):
            x, y = round(x0 + cx, 3), _row_y(cy, y_row, mirror)
            box = m4_box(x, y, track["CLK"])
            if free("CLK", box):
                break
        else:
            raise DesignError(f"{TMR} {j}: no CLK drop clear of other nets' Metal4")
        w = nets.wr("CLK")
        for layer, pb in (("Metal2", m2pad), ("Metal3", m3pad)):
            w.box(layer, pb[0] + x0, _row_y(pb[1], y_row, mirror), pb[2] + x0, _row_y(pb[3], y_row, mirror))
        w.via(2, x, y)
        w.via(3, x, y)
        w.wire("Metal4", x, y, x, track["CLK"])
        w.via(3, x, track["CLK"])
        m4.append(("CLK", *box))
        ends["CLK"].append(x)
        # D: a stack on the pin, then Metal4 up to the track: straight up from the first site
        # whose column meets no other net's Metal4; else, as under a stack of flops the pin's
        # few columns are taken by the D drops of the rows above, a Metal4 jog along this flop
        # (the flops use Metal1-Metal3 only) to the nearest clear column on its right, further
        # right than every jog above it, so no drop crosses another's jog
        net = f"pla{j}"
        sites = sorted(d_sites, key=lambda l: (l.x, l.y))
        route = None
        for l in sites:
            x, y = round(x0 + l.x, 3), _row_y(l.y, y_row, mirror)
            if free(net, m4_box(x, y, track[net])):
                route = (l, x, y, x)
                break
        if route is None:
            l = sites[0]
            x, y = round(x0 + l.x, 3), _row_y(l.y, y_row, mirror)
            for n in range(round((w_t - l.x) / 0.01) - 1):      # columns 0.01 um apart
                xc = round(x + PITCH + n * 0.01, 3)
                jog = (x - END, y - WIRE / 2, xc + END, y + WIRE / 2)
                if free(net, jog) and free(net, m4_box(xc, y, track[net])):
                    route = (l, x, y, xc)
                    break
        if route is None:
            raise DesignError(f"{TMR} {j}: net {net} finds no Metal4 column from its D pin to "
                              f"its track clear of other nets")
        l, x, y, xc = route
        w = nets.wr(net)
        if l.pad:
            w.box("Metal1", l.pad[0] + x0, _row_y(l.pad[1], y_row, mirror), l.pad[2] + x0,
                  _row_y(l.pad[3], y_row, mirror))
        w.stack(x, y, 1, 4)
        if xc != x:
            w.wire("Metal4", x, y, xc, y)
            m4.append((net, x - END, y - WIRE / 2, xc + END, y + WIRE / 2))
        w.wire("Metal4", xc, y, xc, track[net])
        w.via(3, xc, track[net])
        m4.append((net, *m4_box(xc, y, track[net])))
        ends[net].append(xc)
    for net, xs in ends.items():                     # the tracks
        nets.wr(net).wire("Metal3", min(xs), track[net], max(xs), track[net])

    # supplies: rails at y = -kH are VSS for odd k, VDD for even k (k = 0: row 0's VDD)
    x_ss, x_dd = (round(x_r0 + x, 3) for x in TMR_SPINES)
    y_vss = [-k * H for k in range(1, n_rows + 1) if k % 2 == 1]
    y_vdd = [-k * H for k in range(0, n_rows + 1) if k % 2 == 0]
    vss, vdd = nets.wr("VSS"), nets.wr("VDD")
    vss.wire("Metal2", x_ss, H, x_ss, min(y_vss))
    for y in [H, *y_vss]:
        vss.via(1, x_ss, y)
    if len(y_vdd) > 1:
        vdd.wire("Metal2", x_dd, 0.0, x_dd, min(y_vdd))
        for y in y_vdd:
            vdd.via(1, x_dd, y)
    return dict(rows=rows, x_right=x_end, q=q_pins)


def _or_height(n_p: int) -> float:
    y, _ = A._or_rows(n_p, 16)[-1]
    return y + A.ROW_H


# --- shapes by net, so conflicts between nets are found before the kit's DRC -----------------
class NetWiring(Wiring):
    """A Wiring that records its shapes under one net instead of drawing them."""

    def __init__(self, owner: "Nets", net: str):
        self.owner, self.net = owner, net

    def box(self, layer, x1, y1, x2, y2):
        self.owner.shapes.append((layer, self.net, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def via(self, n, x, y):
        self.owner.vias.setdefault(self.net, []).append((f"Via{n}", x, y))
        super().via(n, x, y)

    def pin_drop(self, x, y, pad, y_track):
        """Via1 onto a Metal1 pin at (x, y) (with its Metal1 pad), Metal2 to the Metal3 track at
        y_track, Via2 there."""
        if pad:
            self.box("Metal1", *pad)
        self.via(1, x, y)
        self.wire("Metal2", x, y, x, y_track)
        self.via(2, x, y_track)


class Nets:
    def __init__(self):
        self.shapes, self.vias, self._w = [], {}, {}

    def wr(self, net: str) -> NetWiring:
        if net not in self._w:
            self._w[net] = NetWiring(self, net)
        return self._w[net]

    def flush(self, wr: Wiring) -> None:
        for layer, _, b in self.shapes:
            wr.box(layer, *b)

    def conflicts(self) -> list[str]:
        """Pairs of nets whose shapes on one routing layer come closer than the layer's space."""
        out = []
        space = {"Metal2": SPACE, "Metal3": SPACE, "Metal4": SPACE, "Via1": 0.22, "Via2": 0.22,
                 "Via3": 0.22}
        for layer, s in space.items():
            regs = {}
            for ly_, net, b in self.shapes:
                if ly_ == layer:
                    regs.setdefault(net, db.Region()).insert(
                        db.Box(*(round(v / T.DBU) for v in b)))
            allr = list(regs.items())
            for i, (n1, r1) in enumerate(allr):
                grown = r1.sized(round(s / T.DBU) - 1)
                for n2, r2 in allr[i + 1:]:
                    if not (grown & r2).is_empty():
                        out.append(f"{layer} {n1}/{n2}")
        # a via of one net under or over another net's metal is a short
        for n, via in enumerate(("Via1", "Via2", "Via3"), start=1):
            for metal in (f"Metal{n}", f"Metal{n + 1}"):
                vr, mr = {}, {}
                for ly_, net, b in self.shapes:
                    r = vr if ly_ == via else mr if ly_ == metal else None
                    if r is not None:
                        r.setdefault(net, db.Region()).insert(db.Box(*(round(v / T.DBU) for v in b)))
                for n1, r1 in vr.items():
                    for n2, r2 in mr.items():
                        if n1 != n2 and not (r1 & r2).is_empty():
                            out.append(f"{via} of {n1} on {metal} of {n2}")
        return out


# --- the netlist, from the personality and the independently written cell schematics ----------
def _subckt(name: str) -> tuple[list[str], str]:
    text = (SCHEMATICS / f"{name}.cdl").read_text()
    for line in text.splitlines():
        if line.upper().startswith(".SUBCKT"):
            return line.split()[2:], text
    raise DesignError(f"schematics/{name}.cdl has no .SUBCKT line")


def netlist(and_rows: list[str], or_rows: list[str], variant: str, name: str,
            tmr: bool = False) -> str:
    """The macro's LVS netlist from its personality and the cells' independently written
    schematics: row cells as instances, the driver column's devices inline from its tiles'
    schematics (zapla.pla.column.column_devices), the planes' crosspoints as devices."""
    from zapla.cells.column import column_devices
    n_in, n_out = len(and_rows[0]), len(or_rows[0])
    used = ["zapla_inbuf", "zapla_outbuf"]
    if variant == "condeval":
        used += [CHAIN, CLKD_INV]
    if tmr:
        used.append(TMR)
    ports = {n: _subckt(n)[0] for n in used}

    def inst(iname, cell, **conn):
        missing = set(ports[cell]) - set(conn)
        if missing:
            raise DesignError(f"{cell}: no connection for {sorted(missing)}")
        return f"X{iname} {' '.join(conn[p] for p in ports[cell])} {cell}"

    top_ports = [f"IN{i}" for i in range(n_in)] + ["CLK"] + [f"OUT{j}" for j in range(n_out)] + ["VDD", "VSS"]
    pw = dict(VDD="VDD", VSS="VSS")
    lines = [f"* {name}: PLA array ({variant}) generated from its personality", ""]
    from zapla.library import schematic      # zapla_tmrdff's with its parts' subckts ahead
    lines += [schematic(n).read_text() if n == TMR else _subckt(n)[1] for n in used]
    lines += [f".SUBCKT {name} {' '.join(top_ports)}"]
    for i in range(n_in):
        lines.append(inst(f"IB{i}", "zapla_inbuf", A=f"IN{i}", XC=f"xc{i}", XT=f"xt{i}", **pw))
    if variant == "condeval":
        lines.append(inst("DLY", CHAIN, CLK="CLK", CLKD_B="clkd_b", **pw))
        lines.append(inst("DLYI", CLKD_INV, A="clkd_b", Y="CLKD", **pw))
    lines += column_devices(len(and_rows), variant)
    for k, r in enumerate(and_rows):
        for i, ch in enumerate(r):
            if ch != "-":
                g = f"xc{i}" if ch == "1" else f"xt{i}"
                lines.append(f"MA{k}_{i} a{k} {g} VSS VSS sg13_lv_nmos W=0.60u L=0.13u")
        for j, ch in enumerate(or_rows[k]):
            if ch == "1":
                lines.append(f"MO{k}_{j} b{j} c{k} VSS VSS sg13_lv_nmos W=0.50u L=0.13u")
    for j in range(n_out):
        out = f"pla{j}" if tmr else f"OUT{j}"
        lines.append(inst(f"OB{j}", "zapla_outbuf", B=f"b{j}", CLK="CLK", OUT=out, **pw))
        if tmr:
            lines.append(inst(f"TMR{j}", TMR, CLK="CLK", D=out, Q=f"OUT{j}", **pw))
    return "\n".join(lines + [".ENDS", ""])


# --- flow: the test array of specification 4.1, both drivers, kit DRC and LVS --------------------------------
TEST_CASE = ROOT / "tests" / "cases" / "test_array_4x6x3.pla"
BUILD = ROOT / "build" / "pla"


def build_test_array(variant: str, case: Path = TEST_CASE, out: Path = BUILD) -> tuple[Array, Path, Path]:
    from zapla.pla.personality import read_pla
    and_rows, or_rows = planes_of(read_pla(case))
    name = f"zapla_test_{variant}"
    arr = tile(and_rows, or_rows, variant, name)
    gds, cdl = out / f"{name}.gds", out / f"{name}.cdl"
    arr.write(gds, cdl)
    return arr, gds, cdl


def check_array(arr: Array, gds: Path, cdl: Path, run: Path) -> dict:
    from zapla.checks.drc import run_drc
    from zapla.checks.lvs import run_lvs
    d = run_drc(gds, arr.name, run / f"{arr.name}_drc")
    l = run_lvs(gds, cdl, arr.name, run / f"{arr.name}_lvs", deep=True)
    return {"clean": d.clean and l.clean, "drc": d.summary(), "lvs": l.summary(), **arr.info}


def crosspoint_areas() -> dict:
    """Area (um2) of one AND-plane crosspoint (one input with both lines, by one product term) and
    one OR-plane crosspoint, read from the drawn tiles' prBoundary."""
    def area(tile):
        li = tile.layout.find_layer(*T.LAYERS["prBoundary"])
        return round(tile.top.dbbox_per_layer(li).area(), 4)
    return {"and_crosspoint_um2": area(A.and_tile("1")), "or_crosspoint_um2": area(A.or_tile("1"))}


def main() -> int:
    import json
    import time
    from concurrent.futures import ThreadPoolExecutor
    from zapla.checks.kit import workers
    rows = {}
    t = time.time()
    built = {v: build_test_array(v) for v in VARIANTS}
    gen = time.time() - t
    with ThreadPoolExecutor(workers()) as ex:
        got = ex.map(lambda v: (v, check_array(*built[v], BUILD)), VARIANTS)
        rows = dict(got)
    res = ROOT / "build" / "results"
    res.mkdir(parents=True, exist_ok=True)
    (res / "test_array.json").write_text(json.dumps(rows, indent=1, sort_keys=True))
    (res / "tiles.json").write_text(json.dumps(crosspoint_areas(), indent=1, sort_keys=True) + "\n")
    for v, r in rows.items():
        print(f"  test array {v}: {r['width']} x {r['height']} um, DRC {r['drc']}, LVS {r['lvs']}")
    lines = ["# PLA test array (specification 4.1)", "",
             f"`{TEST_CASE.relative_to(ROOT)}` (4 inputs, 6 product terms, 3 outputs; '1', '0' and "
             "'-' mixed) tiled by `zapla.pla.tiler` with its input buffers, drivers, delay chain, "
             "OR plane, output buffers, taps and supplies (docs/array.md, Floorplan). Kit DRC "
             "(`--no_density`) on the whole array; kit LVS (deep mode) against a netlist written "
             "from the personality and the cells' independently written schematics. Written by "
             "`make testarray`.", "",
             "| driver | size um | area um2 | driver column um (um2 per line) | DRC | LVS |", "|---|---|---|---|---|---|"]
    for v, r in rows.items():
        lines.append(f"| {v} | {r['width']} x {r['height']} | {r['area']} | {r['column_width']} "
                     f"({r['driver_um2_per_line']}) | {r['drc']} | {r['lvs']} |")
    lines += ["", f"Generation of both layouts and netlists: {gen:.1f} s.", ""]
    (ROOT / "reports" / "test_array.md").write_text("\n".join(lines))
    return 0 if all(r["clean"] for r in rows.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
