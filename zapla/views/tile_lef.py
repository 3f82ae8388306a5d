"""LEF abstracts of the PLA array's crosspoint tiles (lef/zapla_array.lef), read back from their
drawn layout, not from the drawing code's constants.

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


def write_tile_lef(path: Path) -> str:
    lines = list(LEF_HEAD)
    for name, d in tiles().items():
        lines += _macro(name, d.top)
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
