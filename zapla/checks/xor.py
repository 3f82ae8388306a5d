"""KLayout XOR of Activ, GatPoly and Metal1 of each zapla cell against every kit standard cell.

A zapla cell "equals" a kit cell when, after moving both to the origin of their bounding boxes,
the XOR of all three layers is empty, in any of the four orientations a placer may give a cell
(R0, MX, MY, R180). Cell names play no part, so a renamed copy is caught.
"""
from pathlib import Path

import klayout.db as db

from zapla import tech as T
from zapla.checks.kit import KIT_STDCELL_GDS

# (rotation in 90 degree steps, mirror about the x axis first)
ORIENTS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def _regions(layout: db.Layout, cell: db.Cell) -> list[db.Region]:
    regs = []
    for name in T.XOR_LAYERS:
        li = layout.find_layer(*T.LAYERS[name])
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        regs.append(r.merged())
    return regs


def _normalised(regs: list[db.Region], orient: tuple[int, bool]) -> list[db.Region]:
    t = db.Trans(orient[0], orient[1], 0, 0)
    out = [r.transformed(t) for r in regs]
    box = db.Box()
    for r in out:
        box += r.bbox()
    return [r.moved(-box.left, -box.bottom) for r in out]


def _load(gds: Path) -> tuple[db.Layout, list[db.Cell]]:
    ly = db.Layout()
    ly.read(str(gds))
    return ly, [c for c in ly.each_cell() if not c.is_empty()]


def kit_cells(gds: Path = KIT_STDCELL_GDS) -> dict[str, list[db.Region]]:
    ly, cells = _load(gds)
    return {c.name: _normalised(_regions(ly, c), ORIENTS["R0"]) for c in cells}


def equal_kit_cells(gds: Path, top: str, kit: dict[str, list[db.Region]]) -> list[str]:
    """Names of kit cells that `top` in `gds` equals (in any orientation)."""
    ly = db.Layout()
    ly.read(str(gds))
    regs = _regions(ly, ly.cell(top))
    hits = []
    for orient, o in ORIENTS.items():
        mine = _normalised(regs, o)
        if all(m.is_empty() for m in mine):
            continue
        for name, theirs in kit.items():
            if all((m ^ t).is_empty() for m, t in zip(mine, theirs)):
                hits.append(f"{name} ({orient})")
    return hits
