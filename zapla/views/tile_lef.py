"""LEF abstracts of the PLA array's crosspoint tiles and driver-column tiles
(lef/zapla_array.lef), read back from their drawn layout, not from the drawing code's constants.

The tiles are placed by zapla.pla.tiler, not by a placer, so they are CLASS BLOCK without a site.
Their pins are the lines that run through them: AND tiles the input lines xt and xc (GatPoly,
vertical) and the product line a (Metal1, horizontal); OR tiles the gate line c (GatPoly,
horizontal) and the output line b (Metal1, vertical). A pin is the merged shape on its layer that
touches both opposite tile edges along its direction; everything else on GatPoly and Metal1 is OBS.
The ground strips are Activ (contacted only in the tap rows), which LEF does not carry.

    python -m zapla.views.tile_lef OUT.lef
"""
import sys
from pathlib import Path

import klayout.db as db

from zapla import tech as T
from zapla.cells.array import AND_KINDS, OR_KINDS, and_tile, or_tile
from zapla.views.lef import LEF_HEAD, _rects, _um


def tile_shapes(name: str, cell: db.Cell) -> dict:
    """{'size': Box, 'pins': {pin: (layer, Region)}, 'obs': {layer: Region}}."""
    ly = cell.layout()
    reg = lambda k: db.Region(cell.begin_shapes_rec(ly.find_layer(*T.LAYERS[k]))).merged() \
        if ly.find_layer(*T.LAYERS[k]) is not None else db.Region()
    size = reg("prBoundary").bbox()
    pins, obs = {}, {}
    for layer in ("GatPoly", "Metal1"):
        rest = db.Region()
        for p in reg(layer).each():
            b = p.bbox()
            vertical = b.bottom <= size.bottom and b.top >= size.top
            horizontal = b.left <= size.left and b.right >= size.right
            if not (vertical or horizontal):
                rest.insert(p)
                continue
            if name.startswith("zapla_and"):
                pin = "a" if layer == "Metal1" else ("xt" if b.center().x < size.center().x else "xc")
            else:
                pin = "b" if layer == "Metal1" else "c"
            pins[pin] = (layer, pins.get(pin, (layer, db.Region()))[1] + db.Region(p))
        obs[layer] = rest
    return {"size": size, "pins": pins, "obs": obs}


def _macro(name: str, cell: db.Cell) -> list[str]:
    s = tile_shapes(name, cell)
    b = s["size"]
    out = [f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {_um(b.width())} BY {_um(b.height())} ;", "  SYMMETRY X Y ;"]
    for pin in sorted(s["pins"]):
        layer, r = s["pins"][pin]
        out += [f"  PIN {pin}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT",
                f"      LAYER {layer} ;"]
        out += [f"        RECT {_um(q.left)} {_um(q.bottom)} {_um(q.right)} {_um(q.top)} ;"
                for q in _rects(r)]
        out += ["    END", f"  END {pin}"]
    if any(not r.is_empty() for r in s["obs"].values()):
        out.append("  OBS")
        for layer, r in s["obs"].items():
            if not r.is_empty():
                out.append(f"    LAYER {layer} ;")
                out += [f"      RECT {_um(q.left)} {_um(q.bottom)} {_um(q.right)} {_um(q.top)} ;"
                        for q in _rects(r)]
        out.append("  END")
    return out + [f"END {name}", ""]


def tiles() -> dict:
    out = {n: and_tile(k) for k, n in AND_KINDS.items()}
    out.update({n: or_tile(k) for k, n in OR_KINDS.items()})
    return out


def drv_tiles() -> dict:
    """The driver column's tiles (zapla.cells.drvcol), two-line and one-line, both drivers."""
    from zapla.cells import drvcol as D
    return {p.name: p for p in (D.pair(b, n) for b in (False, True) for n in (2, 1))}


def _drv_macro(p) -> list[str]:
    """A driver tile: CLASS BLOCK, placed by the tiler beside the planes, not by a placer. Pins
    where it abuts: A<k> (Metal1, at its left edge, on the AND plane's product line), C<k>
    (Metal1, at its right edge, level with the OR plane's gate line), CLK and CLKD (the GatPoly
    lines through it), VDD and VSS (the Metal2 straps through it); all else on GatPoly and
    Metal1-Metal4 is OBS."""
    from zapla.cells import drvcol as D
    cell = p.cell
    ly = cell.layout()
    reg = lambda k: db.Region(cell.begin_shapes_rec(ly.find_layer(*T.LAYERS[k]))).merged()
    um = lambda v: round(v / T.DBU)
    box = lambda x1, y1, x2, y2: db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    w, h = p.width, D.PAIR_H
    pins = {}
    for k in range(p.lines):
        ya, yc = D.A_ROWS[k], D.C_ROWS[k]
        pins[f"A{k}"] = ("Metal1", box(0, ya - 0.08, 0.30, ya + 0.08))
        pins[f"C{k}"] = ("Metal1", box(w - 0.30, yc - 0.08, w, yc + 0.08))
    for net, x1, x2 in p.polylines:
        name = {"CLK": "CLK", "clkd": "CLKD"}[net]
        r = pins.get(name, ("GatPoly", db.Region()))[1] + box(x1, 0, x2, h)
        pins[name] = ("GatPoly", r)
    for net, x1, x2 in p.strips:
        xc = (x1 + x2) / 2
        r = pins.get(net, ("Metal2", db.Region()))[1] + box(xc - D.STRAP / 2, 0, xc + D.STRAP / 2, h)
        pins[net] = ("Metal2", r)
    out = [f"MACRO {p.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {p.name} 0 0 ;",
           f"  SIZE {_um(um(w))} BY {_um(um(h))} ;", "  SYMMETRY X ;"]
    for pin in sorted(pins):
        layer, r = pins[pin]
        use = "POWER" if pin == "VDD" else "GROUND" if pin == "VSS" else "SIGNAL"
        direction = "OUTPUT" if pin.startswith("C") and pin not in ("CLK", "CLKD") else "INOUT"
        out += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                f"      LAYER {layer} ;"]
        out += [f"        RECT {_um(q.left)} {_um(q.bottom)} {_um(q.right)} {_um(q.top)} ;"
                for q in _rects(r.merged())]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    for layer in ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"):
        rest = reg(layer)
        for _, (l, r) in pins.items():
            if l == layer:
                rest -= r
        if not rest.is_empty():
            out.append(f"    LAYER {layer} ;")
            out += [f"      RECT {_um(q.left)} {_um(q.bottom)} {_um(q.right)} {_um(q.top)} ;"
                    for q in _rects(rest)]
    out.append("  END")
    return out + [f"END {p.name}", ""]


def write_tile_lef(path: Path) -> str:
    lines = list(LEF_HEAD)
    for name, d in tiles().items():
        lines += _macro(name, d.top)
    for p in drv_tiles().values():
        lines += _drv_macro(p)
    text = "\n".join(lines + ["END LIBRARY", ""])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__)
        sys.exit(2)
    write_tile_lef(Path(sys.argv[1]))
    print(f"wrote {sys.argv[1]}")
