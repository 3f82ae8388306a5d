"""The library flow for the template cells: draw, wrap, check, report.

    python -m zapla.library cells     # build/gds/<cell>.gds
    python -m zapla.library drc       # each cell between two zapla_tap, and the abutment array
    python -m zapla.library lvs       # each cell, in its context, against schematics/<cell>.cdl
    python -m zapla.library xor       # no cell equals a kit cell
    python -m zapla.library report    # reports/cells.md from the three verdicts

Each check writes build/results/<check>.json and exits 1 if anything is not clean.
"""
import json
from collections import Counter
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from zapla import tech as T
from zapla.cells import CELLS, build
from zapla.cells import ports as cell_ports

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GDS = BUILD / "gds"
RESULTS = BUILD / "results"
SCHEMATICS = ROOT / "schematics"
TAP = "zapla_tap"
ARRAY = "zapla_abut_array"
# Cells without devices: the kit's LVS drops a circuit with no devices, so they are compared
# abutted to an inverter, whose devices then prove the tie/fill joined and shorted nothing.
NO_DEVICES = ("zapla_tap", "zapla_fill_1", "zapla_fill_2", "zapla_fill_4", "zapla_fill_8")
LVS_NEIGHBOUR = "zapla_inv_1"
KIT_EQUIV = {"zapla_inv_1": "sg13g2_inv_1", "zapla_inv_2": "sg13g2_inv_2",
             "zapla_buf_1": "sg13g2_buf_1", "zapla_buf_2": "sg13g2_buf_2",
             "zapla_nand2_1": "sg13g2_nand2_1", "zapla_nor2_1": "sg13g2_nor2_1",
             "zapla_tiehi": "sg13g2_tiehi", "zapla_tielo": "sg13g2_tielo",
             "zapla_fill_1": "sg13g2_fill_1", "zapla_fill_2": "sg13g2_fill_2",
             "zapla_fill_4": "sg13g2_fill_4", "zapla_fill_8": "sg13g2_fill_8"}


def gds_path(name: str) -> Path:
    return GDS / f"{name}.gds"


def cell_width(name: str) -> float:
    ly = db.Layout()
    ly.read(str(gds_path(name)))
    li = ly.find_layer(*T.LAYERS["prBoundary"])
    return round(ly.cell(name).bbox_per_layer(li).width() * ly.dbu, 3)


# --- step: cells ---------------------------------------------------------------------------------
def make_cells(names=None) -> None:
    """Every cell's GDS, and build/results/cells.json: each built cell's width and area read back
    from its GDS, and zapla_tmrdff's copy gaps measured on its layout (figures read them)."""
    built = {}
    for name in names or CELLS:
        cell = build(name)
        cell.write(gds_path(name))
        built[name] = cell
        print(f"  {name}: {gds_path(name).relative_to(ROOT)}")
    out = RESULTS / "cells.json"
    rows = json.loads(out.read_text()) if names and out.exists() else {}
    for name, cell in built.items():
        w = cell_width(name)
        rows[name] = {"width_um": w, "area_um2": round(w * T.ROW_H, 4)}
        if name == "zapla_tmrdff":
            from zapla.cells.tmr import spacing
            gaps = spacing(cell)
            rows[name].update(copy_gaps_um=gaps, copy_gap_min_um=min(gaps.values()))
    RESULTS.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rows, indent=1, sort_keys=True) + "\n")


# --- wrappers for the checks -----------------------------------------------------------------
def _layout_with(names) -> db.Layout:
    ly = db.Layout()
    ly.dbu = T.DBU
    for n in dict.fromkeys(names):
        ly.read(str(gds_path(n)))
    return ly


def _place(ly, top, name, x_um, y_um=0.0, mirror_x=False, flip=False, width=None):
    """Instance `name` with its lower-left boundary corner at (x_um, y_um).

    mirror_x: mirrored about the row's horizontal axis (the row above a shared rail);
    flip: mirrored about the cell's vertical axis (a placer's FN/FS)."""
    w = width if width is not None else cell_width(name)
    x, y = int(round(x_um / T.DBU)), int(round(y_um / T.DBU))
    if mirror_x and flip:
        t = db.Trans(2, False, x + int(round(w / T.DBU)), y + int(round(T.ROW_H / T.DBU)))
    elif mirror_x:
        t = db.Trans(0, True, x, y + int(round(T.ROW_H / T.DBU)))
    elif flip:
        t = db.Trans(2, True, x + int(round(w / T.DBU)), y)
    else:
        t = db.Trans(0, False, x, y)
    top.insert(db.CellInstArray(ly.cell(name).cell_index(), t))
    return w


def abutment_array(out: Path, names=None) -> Path:
    """Every cell in three rows sharing rails: row 0 as drawn, row 1 mirrored about its shared VDD
    rail and in reverse order, row 2 as drawn but each cell flipped left-right; taps at both ends."""
    names = list(names or CELLS)
    ly = _layout_with(names)
    _abutment_cell(ly, names)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _abutment_cell(ly, names):
    top = ly.create_cell(ARRAY)
    rows = [(names, False, False), (names[::-1], True, False), (names, False, True)]
    for r, (order, mirror_x, flip) in enumerate(rows):
        y, x = r * T.ROW_H, 0.0
        for n in [TAP, *order, TAP]:
            x += _place(ly, top, n, x, y, mirror_x=mirror_x, flip=flip)
    return top


def _read_cdl(name: str) -> str:
    return (SCHEMATICS / f"{name}.cdl").read_text()


def schematic(name: str) -> Path:
    """The schematic netlist (written independently of the layout) of `name`, self-contained: a
    cell assembled from other zapla cells (zapla_tmrdff) instances their subckts by name, so theirs are written ahead of it into
    build/schematics/<name>.cdl; a leaf cell's file is returned as it is."""
    own = SCHEMATICS / f"{name}.cdl"
    text = own.read_text()
    used = []

    def walk(t):
        for sub in re.findall(r"^X\S+\s.*?\s(zapla_\w+)\s*$", t, re.M | re.I):
            if sub not in used and sub != name:
                walk(_read_cdl(sub))
                used.append(sub)
    walk(text)
    if not used:
        return own
    out = BUILD / "schematics" / f"{name}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(_read_cdl(u) + "\n" for u in used) + text)
    return out


def subckt_ports(cdl_text: str, name: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", cdl_text, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {name}")
    return m.group(1).split()


def lvs_context(name: str, out_gds: Path, out_cdl: Path, cdl: Path | None = None,
                gds: Path | None = None) -> str:
    """Flat cell <name>_ctx holding `name` (after LVS_NEIGHBOUR if `name` has no devices: the
    kit's LVS drops a circuit with no devices), and its netlist: the cells' schematics and a
    .SUBCKT <name>_ctx that instances each by its ports as declared in the catalogue
    (zapla.cells.ports), never by the .SUBCKT line under test. KLayout pairs a top cell's pins by
    name, so a cell compared as the top passes with two ports swapped in its header; instanced
    by the declared order, such a header connects the context's nets to the wrong nets inside.

    cdl: the schematic of `name` to check (default: schematic(name)); gds: its layout (default:
    the built cell). The neighbour is always the committed one."""
    top_name = f"{name}_ctx"
    ly = _layout_with([LVS_NEIGHBOUR] if name in NO_DEVICES else [])
    ly.read(str(gds or gds_path(name)))
    if ly.cell(name) is None:
        raise ValueError(f"{gds or gds_path(name)}: no cell {name}")
    top = ly.create_cell(top_name)
    x = _place(ly, top, LVS_NEIGHBOUR, 0) if name in NO_DEVICES else 0.0
    top.insert(db.CellInstArray(ly.cell(name).cell_index(), db.Trans(int(round(x / T.DBU)), 0)))
    top.flatten(True)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds), db.SaveLayoutOptions())
    cells = [LVS_NEIGHBOUR, name] if name in NO_DEVICES else [name]
    texts = [_read_cdl(LVS_NEIGHBOUR)] if name in NO_DEVICES else []
    texts.append(Path(cdl).read_text() if cdl else schematic(name).read_text())
    ports = list(dict.fromkeys(p for c in cells for p in cell_ports(c)))
    lines = [*texts, f".SUBCKT {top_name} {' '.join(ports)}"]
    lines += [f"X{i} {' '.join(cell_ports(c))} {c}" for i, c in enumerate(cells)]
    out_cdl.parent.mkdir(parents=True, exist_ok=True)
    out_cdl.write_text("\n".join(lines + [".ENDS", ""]))
    return top_name


# --- steps: drc, lvs, xor ----------------------------------------------------------------------
def _parallel(fn, jobs):
    from zapla.checks.kit import workers
    with ThreadPoolExecutor(workers()) as ex:
        return list(ex.map(fn, jobs))


def _save(check: str, rows: dict) -> bool:
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{check}.json").write_text(json.dumps(rows, indent=1, sort_keys=True))
    bad = [k for k, v in rows.items() if not v["clean"]]
    print(f"{check}: {len(rows) - len(bad)}/{len(rows)} clean" + (f"; FAIL: {', '.join(bad)}" if bad else ""))
    return not bad


DRC_ALL = "zapla_drc_all"
# Parts are packed in rows DRC_GAP apart: wider than every spacing rule (NW.b1 1.8 um the widest
# short one), and every cell carries its own taps, so a neighbour's tap cannot stand in for a
# missing one (LU.a/LU.b reach 20 um). Packed tight because the maximal deck's window checks scale
# with the layout's extent: the same parts 50 um apart in one column ran over 10 min.
DRC_GAP = 5.0
DRC_ROW_W = 120.0  # um: parts per row until this width


def drc_layout(ly: db.Layout, parts: dict, out: Path) -> tuple[Path, dict]:
    """`ly` holding every part apart: parts maps a key to a function(ly) -> its cell, drawn into
    ly. Returns the GDS and each key's cell name and box (um, top coords)."""
    top = ly.create_cell(DRC_ALL)
    where, x, y, row_h = {}, 0.0, 0.0, 0.0
    for key, draw in parts.items():
        c = draw(ly)
        bb = c.dbbox()
        if x > 0 and x + bb.width() > DRC_ROW_W:
            x, y, row_h = 0.0, y + row_h + DRC_GAP, 0.0
        dx, dy = x - bb.left, y - bb.bottom
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, False, int(round(dx / T.DBU)),
                                                             int(round(dy / T.DBU)))))
        where[key] = (c.name, db.DBox(bb.left + dx, bb.bottom + dy, bb.right + dx, bb.top + dy))
        x += bb.width() + DRC_GAP
        row_h = max(row_h, bb.height())
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, where


def attribute_drc(ly: db.Layout, where: dict, items: list) -> dict:
    """Each item to the part(s) it belongs to: by the cell deep mode found it in (every part that
    contains that cell), or, for a marker in the top cell, by where it lies. An item that fits
    no part is charged to every part: a verdict is never lost."""
    owners = {}
    for key, (cname, _) in where.items():
        c = ly.cell(cname)
        for ci in [c.cell_index(), *c.each_child_cell()] + list(c.called_cells()):
            owners.setdefault(ly.cell(ci).name, set()).add(key)
    per = {k: Counter() for k in where}
    for cat, cell, pts in items:
        keys = set()
        if cell == DRC_ALL:
            for key, (_, box) in where.items():
                if pts and all(box.enlarged(1.0, 1.0).contains(db.DPoint(x, y)) for x, y in pts):
                    keys.add(key)
        else:
            keys = owners.get(cell, set())
        for k in keys or where:
            per[k][cat if keys else f"{cat} (unattributed, in {cell or '?'})"] += 1
    return per


def check_drc(names=None) -> bool:
    """Every cell between two taps, and the abutment array, in one layout and one kit DRC run
    (one run of the deck instead of 24 saves most of the check's time); each item is charged to
    the part it lies in (attribute_drc)."""
    from zapla.checks.drc import read_items, run_drc
    names = list(names or CELLS)

    def wrapped(n):
        def draw(ly):
            c = ly.create_cell(f"{n}_tapped")
            x = _place(ly, c, TAP, 0)
            x += _place(ly, c, n, x)
            _place(ly, c, TAP, x)
            return c
        return draw

    parts = {n: wrapped(n) for n in names}
    parts[ARRAY] = lambda ly: _abutment_cell(ly, names)
    t = time.time()
    gds, where = drc_layout(_layout_with([TAP, *names]), parts, BUILD / "drc" / f"{DRC_ALL}.gds")
    r = run_drc(gds, DRC_ALL, BUILD / "drc" / DRC_ALL)
    ly = db.Layout()
    ly.read(str(gds))
    per = attribute_drc(ly, where, read_items(Path(r.db))) if r.db else {}
    rows = {}
    for key in where:
        items = per.get(key, Counter())
        clean = bool(r.db) and not items and (r.exit_code == 0 or sum(r.items.values()) > 0)
        summary = ("no result database" if not r.db else
                   ", ".join(f"{k} x{v}" for k, v in sorted(items.items())) or "0 items")
        rows[key] = {"clean": clean, "summary": summary, "db": r.db}
        print(f"  drc {key}: {summary}", flush=True)
    print(f"  drc: {len(where)} parts in one run, {time.time() - t:.0f} s", flush=True)
    return _save("drc", rows)


def lvs_cell(name: str, work: Path = BUILD / "lvs", cdl: Path | None = None,
             gds: Path | None = None):
    """The LVS step on one cell: its context (lvs_context) written under `work` and the kit's
    deck run on it (zapla.checks.lvs.run_lvs). cdl / gds: a copy to check instead of the
    committed schematic / the built layout (the tests' damaged copies)."""
    from zapla.checks.lvs import run_lvs
    gds_ctx, cdl_ctx = work / f"{name}_ctx.gds", work / f"{name}_ctx.cdl"
    top = lvs_context(name, gds_ctx, cdl_ctx, cdl=cdl, gds=gds)
    return run_lvs(gds_ctx, cdl_ctx, top, work / top)


def check_lvs(names=None) -> bool:
    names = list(names or CELLS)

    def one(n):
        t = time.time()
        r = lvs_cell(n)
        print(f"  lvs {r.top}: {r.summary()} ({time.time() - t:.0f} s)", flush=True)
        return n, {"clean": r.clean, "summary": r.summary(), "db": r.db, "top": r.top}
    return _save("lvs", dict(_parallel(one, names)))


def check_xor(names=None) -> bool:
    from zapla.checks.xor import equal_kit_cells, kit_cells
    kit = kit_cells()
    rows = {}
    for n in names or CELLS:
        hits = equal_kit_cells(gds_path(n), n, kit)
        rows[n] = {"clean": not hits, "summary": ", ".join(hits) or f"differs from all {len(kit)}"}
        print(f"  xor {n}: {rows[n]['summary']}")
    return _save("xor", rows)


# --- step: report ------------------------------------------------------------------------------
def kit_sizes() -> dict[str, tuple[float, float]]:
    """(width, height) of every kit cell, read from the kit's LEF."""
    from zapla.checks.kit import KIT
    lef = (KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"^MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.M | re.S)}


def kit_widths() -> dict[str, float]:
    return {k: v[0] for k, v in kit_sizes().items()}


# The kit's TMR bit from its own cells (../shared/KIT.md): 3 x sg13g2_dfrbp_1 (or dfrbpq_1) and
# its smallest majority, nand2(nand2(a,b), o21ai(a,b,c)) = 23.59 um2.
KIT_MAJ3 = 23.59
KIT_TMR = {"3 x sg13g2_dfrbp_1 + MAJ3": 181.44, "3 x sg13g2_dfrbpq_1 + MAJ3": 170.55}
KIT_DFF = {"sg13g2_dfrbp_1": 52.62, "sg13g2_dfrbpq_1": 48.99}
KIT_CLKQ = (0.465, 0.415)    # sg13g2_dfrbp_1 CLK->Q rise/fall at the kit's table point, typ


def hardening_section() -> list[str]:
    """Areas of the hardening cells beside the kit's nearest equivalents, the flop copies'
    spacing and CLK->Q at the kit's table point."""
    names = [n for n in ("zapla_dff", "zapla_maj3", "zapla_setf", "zapla_tmrdff") if gds_path(n).exists()]
    if not names:
        return []
    area = {n: cell_width(n) * T.ROW_H for n in names}
    out = ["## Hardening cells against the kit", "",
           "| cell | area um2 | kit equivalent | kit area um2 | ratio |", "|---|---|---|---|---|"]
    rows = []
    if "zapla_dff" in area:
        rows += [("zapla_dff", k, v) for k, v in KIT_DFF.items()]
    if "zapla_maj3" in area:
        rows.append(("zapla_maj3", "nand2(nand2(a,b), o21ai(a,b,c))", KIT_MAJ3))
    if "zapla_setf" in area:
        out_setf = ("zapla_setf", "none (the kit has no SET filter)", None)
        rows.append(out_setf)
    if "zapla_tmrdff" in area:
        rows += [("zapla_tmrdff", k, v) for k, v in KIT_TMR.items()]
    for n, k, v in rows:
        out.append(f"| {n} | {area[n]:.2f} | {k} | {v if v else '-'} | "
                   f"{f'{area[n] / v:.2f}' if v else '-'} |")
    if "zapla_tmrdff" in area:
        from zapla.cells.tmr import spacing
        sp = spacing(build("zapla_tmrdff"))
        out += ["", "zapla_tmrdff includes its voter and its SET filter (and a filler that spaces two "
                "copies); Activ gap between neighbouring flop copies, measured on the layout: "
                + ", ".join(f"{k} {v:.2f} um" for k, v in sp.items()) + "."]
    from zapla.char.run import CHAR
    from zapla.views import clkq_at_kit_point
    for n in ("zapla_dff", "zapla_tmrdff"):
        f = CHAR / "typ_1p20V_25C" / f"{n}.json"
        if n in area and f.exists():
            rec = json.loads(f.read_text())
            if "clkq" in rec:
                rise, fall = clkq_at_kit_point(rec)
                out.append(f"{n} CLK->Q at the kit's table point, typ: {rise:.3f} / {fall:.3f} ns "
                           f"(sg13g2_dfrbp_1's Liberty: {KIT_CLKQ[0]} / {KIT_CLKQ[1]} ns).")
    return out


def report(_names=None) -> None:
    res = {c: json.loads((RESULTS / f"{c}.json").read_text()) for c in ("drc", "lvs", "xor")}
    ks = kit_sizes()
    lines = ["# zapla cells", "",
             f"Row {T.ROW_H:.2f} um ({T.TRACKS} tracks of {T.TRACK} um), site {T.SITE_W} um. "
             "DRC: the cell between two zapla_tap, kit deck with --no_density, items in the "
             "result database. LVS: kit deck, every cross-reference pair a plain Match, each "
             "cell instanced in a context cell by its declared port order (cells without "
             f"devices abutted to {LVS_NEIGHBOUR}). "
             "XOR: Activ, GatPoly and Metal1 against every kit cell. Written by `make report`.", "",
             "| cell | width um | area um2 | DRC | LVS | XOR | kit cell | kit width um | kit area um2 |",
             "|---|---|---|---|---|---|---|---|---|"]
    for n in CELLS:
        w = cell_width(n)
        k = KIT_EQUIV.get(n)
        kwid = f"{ks[k][0]:.2f}" if k in ks else "-"
        karea = f"{ks[k][0] * ks[k][1]:.2f}" if k in ks else "-"
        ok = lambda c: ("clean" if res[c][n]["clean"] else "FAIL " + res[c][n]["summary"]) if n in res[c] else "not run"
        lines.append(f"| {n} | {w:.2f} | {w * T.ROW_H:.2f} | {ok('drc')} | {ok('lvs')} | "
                     f"{ok('xor')} | {k or 'none'} | {kwid} | {karea} |")
    arr = res["drc"].get(ARRAY)
    lines += ["", f"Abutment array ({ARRAY}: every cell, 3 rows, row 1 mirrored, row 2 flipped): "
              f"DRC {'clean' if arr and arr['clean'] else 'FAIL ' + (arr or {}).get('summary', 'not run')}.", ""]
    lines += hardening_section() + [""]
    from zapla.char.run import CHAR
    if (CHAR / "typ_1p20V_25C").exists():
        from zapla.char.summary import kit_bench_ratios, section
        lines += section() + [""]
        (RESULTS / "kit_bench.json").write_text(json.dumps(kit_bench_ratios(), indent=1, sort_keys=True) + "\n")
    out = ROOT / "reports" / "cells.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out.relative_to(ROOT)}")


def main(argv: list[str]) -> int:
    steps = {"cells": make_cells, "drc": check_drc, "lvs": check_lvs, "xor": check_xor,
             "report": report}
    if not argv or argv[0] not in steps:
        print(__doc__)
        return 2
    t = time.time()
    ok = steps[argv[0]](argv[1:] or None)
    print(f"{argv[0]}: {time.time() - t:.1f} s")
    return 0 if ok in (None, True) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
