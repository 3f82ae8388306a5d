"""The PLA's driver column: pair tiles (zapla.cells.drvcol) between tap rows level with the
AND plane's; its netlist, written from the number of lines and the tiles' independently written
schematics; and the slices a column sits in (AND plane | column | OR plane), for its sign-off
(zapla.pla.column) and the critical-path bench (zapla.char.array_pex).

docs/array.md (Driver column) gives the tile, the pitch, the tap rows and the rules behind them.
"""
import re
from pathlib import Path

import klayout.db as db

from zapla import tech as T
from zapla.cells import array as A
from zapla.cells import drvcol as D
from zapla.cells.draw import DesignError

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "schematics"
VARIANTS = {"condeval": False, "blair": True}
MAX_ROWS = 256
TAP_EVERY = 16
LU = T.rule("LU.b")                  # = LU.a: every Activ within 20 um of a tie


def tile_names(blair: bool) -> tuple[str, str]:
    base = "zapla_drv_blair" if blair else "zapla_drv"
    return base, base + "_1"


def check(n: int, variant: str, tap_every: int = TAP_EVERY) -> None:
    """Refuse what the column cannot build: an unknown driver, no line, more lines than
    MAX_ROWS, or tap rows too far apart for every device to have a tie within LU.a/LU.b."""
    if variant not in VARIANTS:
        raise DesignError(f"unknown driver variant {variant!r}: {' or '.join(VARIANTS)}")
    if n < 1:
        raise DesignError("driver column: at least one product line")
    if n > MAX_ROWS:
        raise DesignError(f"driver column: {n} product lines, at most {MAX_ROWS}")
    if tap_every < 2 or tap_every % 2:
        raise DesignError(f"driver column: tap rows every {tap_every} rows: an even count of at "
                          f"least 2 (a tile holds two rows)")
    # the farthest device from a tie: half a segment of rows from the nearest tap row
    reach = round(tap_every * A.ROW_H / 2, 3)
    if reach > LU:
        raise DesignError(f"driver column: tap rows every {tap_every} rows leave devices "
                          f"{reach} um from a tie, over LU.a/LU.b ({LU} um)")


def column(n: int, variant: str = "condeval", tap_every: int = TAP_EVERY, name: str = "zapla_drvcol",
           ly: db.Layout | None = None) -> tuple[db.Layout, db.Cell, dict]:
    """n product lines' drivers in the AND plane's coordinates (and_plane with its pins on top:
    tap row at y 0, product row k's bottom at and_row_y(k)): pair tiles, a one-line tile for an
    odd n, a tap row level with each of the AND plane's. Returns the layout, the column's cell
    and facts (width, tiles and their y, tap rows, the clock bars of a tap row)."""
    check(n, variant, tap_every)
    blair = VARIANTS[variant]
    if ly is None:
        ly = db.Layout()
        ly.dbu = T.DBU
    top = ly.create_cell(name)
    two, one = tile_names(blair)
    p2 = D.pair(blair, 2, two, ly)
    tap = D.tap_row(p2, two + "_tap")
    p1 = D.pair(blair, 1, one, ly) if n % 2 else None
    um = lambda v: round(v / T.DBU)
    tiles = []
    for k in range(0, n, 2):
        p = p2 if k + 1 < n else p1
        y = A.and_row_y(k, tap_every)
        top.insert(db.CellInstArray(p.cell.cell_index(), db.Trans(0, um(y))))
        tiles.append((p.name, k, y))
    taps = A.and_tap_rows_y(n + n % 2, tap_every)     # an odd n: the last tile's second row
    for y in taps:
        top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, um(y))))
    return ly, top, dict(width=p2.width, tiles=tiles, taps=taps, pair=p2, bars=tap.bars)


# --- netlists from the schematics ------------------------------------------------------------------
def _subckt(name: str) -> tuple[list[str], list[list[str]]]:
    """Ports and device lines (as token lists) of schematics/<name>.cdl."""
    ports, devs = None, []
    for line in (SCHEMATICS / f"{name}.cdl").read_text().splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT" and t[1] == name:
            ports = t[2:]
        elif t[0].upper() == ".ENDS":
            break
        elif ports is not None:
            devs.append(t)
    if ports is None:
        raise DesignError(f"schematics/{name}.cdl has no .SUBCKT {name}")
    return ports, devs


def expand(name: str, inst: str, conn: dict) -> list[str]:
    """The devices of schematic `name` for one instance, inline: ports to the nets in conn,
    internal nets and device names prefixed with the instance's. Inline, not as subcircuit
    instances: a tile's MD shares its source with the AND plane's strip, outside the tile, so
    the tile alone is no circuit the LVS could match; the kit's LVS flattens it instead."""
    ports, devs = _subckt(name)
    missing = set(ports) - set(conn)
    if missing:
        raise DesignError(f"{name}: no connection for {sorted(missing)}")
    out = []
    for t in devs:
        nets = [conn[x] if x in ports else f"{inst}_{x}" for x in t[1:5]]
        out.append(" ".join([f"{t[0][0]}{inst}_{t[0][1:]}", *nets, *t[5:]]))
    return out


def column_devices(n: int, variant: str, inst: str = "DRV") -> list[str]:
    """The column's devices for product lines a0..a<n-1> -> c0..c<n-1>, from the tiles'
    schematics (one zapla_drv per two lines, zapla_drv_1 for the last of an odd n)."""
    two, one = tile_names(VARIANTS[variant])
    lines = []
    for k in range(0, n, 2):
        conn = {"A0": f"a{k}", "C0": f"c{k}", "CLK": "CLK", "CLKD": "CLKD", "VDD": "VDD", "VSS": "VSS"}
        if k + 1 < n:
            conn |= {"A1": f"a{k + 1}", "C1": f"c{k + 1}"}
        lines += expand(two if k + 1 < n else one, f"{inst}{k // 2}", conn)
    return lines


# --- the slice: AND plane | column | OR plane ---------------------------------------------------------
def slice_rows(n: int, n_in: int = 3, n_out: int = 2) -> tuple[list[str], list[str]]:
    """A personality that uses every line and tells every line apart (the LVS matches each
    product line by its crosspoints, not by a guess between equals): AND row k is k + 1 in base
    3 over the inputs (1, 0, -), each product in one output."""
    if n >= 3 ** n_in:
        raise DesignError(f"slice personality: {n} distinct rows need more than {n_in} inputs")
    chars = "-10"
    and_rows = []
    for k in range(n):
        v, r = k + 1, ""
        for _ in range(n_in):
            r += chars[v % 3]
            v //= 3
        and_rows.append(r)
    or_rows = ["".join("1" if j == k % n_out else "0" for j in range(n_out)) for k in range(n)]
    return and_rows, or_rows


def build_slice(n: int, variant: str, n_in: int = 3, n_out: int = 2) -> tuple[db.Layout, str, str, dict]:
    """Layout and LVS netlist of the sign-off slice of n lines (slice_rows' personality)."""
    and_rows, or_rows = slice_rows(n, n_in, n_out)
    return slice_of(and_rows, or_rows, variant, f"zapla_drvslice_{variant}_{n}")


def bench_rows(n_and: int = 16, n_or: int = 8) -> tuple[list[str], list[str]]:
    """The critical path's personality (Conditional-evaluation dynamic CMOS PLA, section 3,
    Fig. 2): product 0 has a pull-down on every input's true line (the bench drives xt0 and
    grounds the rest) and one on the output line b0; products 1..n_or-1 each hold a pull-down
    on b0 too and stay false (a pull-down on xc of the last input, which the bench ties high),
    so b0, the slice's one output line, carries n_or pull-downs, one of them driven."""
    if n_or > n_and:
        raise DesignError(f"bench slice: {n_or} products need as many inputs to tell them apart")
    and_rows = ["0" * n_and]
    for k in range(1, n_or):     # distinct rows (a pull-down on xc_k too, grounded), so the LVS
        r = ["-"] * n_and        # matches each line by its crosspoints
        r[k - 1] = "1"
        r[-1] = "1"
        and_rows.append("".join(r))
    or_rows = ["1"] * n_or       # one output line: an output line with no device would float
    return and_rows, or_rows


def slice_of(and_rows: list[str], or_rows: list[str], variant: str, name: str,
             probes: bool = False) -> tuple[db.Layout, str, str, dict]:
    """Layout and LVS netlist of a slice: the AND plane (pins on top) and the OR plane (its rows
    level with the AND plane's) abutting the driver column of its lines; the column's c Metal1
    runs on to the OR plane's c pads; its VSS ties reach the AND plane's tap-row band and the OR
    plane's tap column. Top pins: the input lines, the output lines, CLK (and CLKD) on the
    lowest tap row's bars, VDD on a strap, VSS on the AND plane's lowest tap row; with `probes`
    also line 0's a, c (and cut), for a bench to watch and to strike."""
    n, n_in, n_out = len(and_rows), len(and_rows[0]), len(or_rows[0])
    ly = db.Layout()
    ly.dbu = T.DBU
    top = ly.create_cell(name)
    _, col, info = column(n, variant, name=f"{name}_col", ly=ly)
    w_and = n_in * A.AND_W
    um = lambda v: round(v / T.DBU)
    for sub, nm, x, y in ((A.and_plane(and_rows, f"{name}_and", pad_rows=n % 2), f"{name}_and", 0.0, 0.0),
                          (A.or_plane(or_rows, f"{name}_or", gap_every=TAP_EVERY), f"{name}_or",
                           w_and + info["width"], A.and_row_y(0))):
        c = ly.create_cell(nm)
        c.copy_tree(sub.cell(nm))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(um(x), um(y))))
    top.insert(db.CellInstArray(col.cell_index(), db.Trans(um(w_and), 0)))
    box = lambda layer, x1, y1, x2, y2: top.shapes(ly.layer(*T.LAYERS[layer])).insert(
        db.Box(um(x1), um(y1), um(x2), um(y2)))
    x_or = round(w_and + info["width"], 3)
    bridge(box, n, x_or)
    # labels: CLK (and CLKD) on the lowest tap row's bars, VDD on the first VDD strap there, VSS
    # on the AND plane's lowest tap row
    p = info["pair"]
    clocks = []
    for net, (x1, _) in info["bars"].items():
        nm = {"CLK": "CLK", "clkd": "CLKD"}[net]
        _label(top, ly, nm, w_and + x1, D.BAR_Y[net])
        clocks.append(nm)
    xv = min((x1 + x2) / 2 for net, x1, x2 in p.strips if net == "VDD")
    _label(top, ly, "VDD", w_and + xv, D.TIE_Y[0] + 0.25)
    _label(top, ly, "VSS", w_and - 0.5, A.TAP_H / 2)
    # the planes' pins, lifted to the top: the input lines' pads on the AND plane's pin row, the
    # output lines below the OR plane
    y_pins = round(A.and_tap_rows_y(n + n % 2)[-1] + A.TAP_H + A.ROW_H / 2, 3)
    for i in range(n_in):
        for nm, x1, x2 in A._lines(i):
            _label(top, ly, nm, (x1 + x2) / 2, y_pins)
    used = [j for j in range(n_out) if any(r[j] == "1" for r in or_rows)]   # a line with no
    for j in used:                                                          # device is no net
        xb = x_or + 0.84 + A.OR_TAP_W + j * A.OR_W + (A.OR_TAB[0] + A.OR_TAB[1]) / 2
        _label(top, ly, f"b{j}", xb, A.and_row_y(0) - 0.4)
    extra = []
    if probes:
        y0 = A.and_row_y(0)
        _label(top, ly, "a0", w_and + D.MD_D / 2, y0 + D.A_ROWS[0])            # a's Metal1 to MD
        _label(top, ly, "c0", x_or + 0.10, y0 + D.C_ROWS[0])                  # the c bridge
        extra = ["a0", "c0"]
        cut = [t for t in p.half.terms if t.net == "cut"]
        if cut:                      # a contact strap of line 0's cut (half A, unmirrored)
            t = min(cut, key=lambda t: t.x)
            _label(top, ly, "cut0", w_and + p.x_half[0] + t.x, y0 + (t.span[0] + t.span[1]) / 2)
            extra.append("cut0")
    ports = ([f"x{t}{i}" for i in range(n_in) for t in "tc"] + [f"b{j}" for j in used]
             + clocks + extra + ["VDD", "VSS"])
    lines = [f"* {name}: driver-column slice generated from its personality and the tiles' "
             "schematics", f".SUBCKT {name} {' '.join(ports)}"]
    lines += [l for l in A.and_plane_cdl(and_rows).splitlines() if l.startswith("MN")]
    lines += [re.sub(r"^MN", "MO", l) for l in A.or_plane_cdl(or_rows).splitlines() if l.startswith("MN")]
    lines += [l.replace("DRV0_CUT0", "cut0") for l in column_devices(n, variant)]
    cdl = "\n".join(lines + [".ENDS", ""])
    return ly, name, cdl, info


def bridge(box, n: int, x_or: float) -> None:
    """Metal1 from the column's right edge onto the OR plane's c pads (its pin column, 0.22 um
    in), level with each product row's c line; and the column's VSS bar of every tap row on to
    the OR plane's tap column (across its pin column, empty at tap-row height)."""
    for k in range(n):
        y0 = A.and_row_y(k)
        cy = round(y0 + (D.C_ROWS[0] if k % 2 == 0 else D.C_ROWS[1] - A.ROW_H), 3)
        box("Metal1", x_or - 0.01, cy - 0.08, x_or + 0.30, cy + 0.08)
    for y in A.and_tap_rows_y(n + n % 2):
        yb = round(y + D.VSS_BAR_Y, 3)
        box("Metal1", x_or - 0.01, yb - 0.08, x_or + 0.84 + 0.10, yb + 0.08)


def _label(top: db.Cell, ly: db.Layout, text: str, x: float, y: float) -> None:
    um = lambda v: round(v / T.DBU)
    top.shapes(ly.layer(*T.LAYERS["Metal1.text"])).insert(db.Text(text, db.Trans(um(x), um(y))))
    top.shapes(ly.layer(*T.LAYERS["Metal1.pin"])).insert(
        db.Box(um(x - 0.05), um(y - 0.05), um(x + 0.05), um(y + 0.05)))
