"""Sign-off of the driver column (zapla.cells.column, zapla.cells.drvcol), as for every cell:

    python -m zapla.pla.column      # `make drvcol`

- kit DRC (`--no_density`) and kit LVS (deep) of slices of 16 and of 17 product lines (AND
  plane | column | OR plane, with their tap rows; 17 crosses a tap row and ends in the one-line
  tile), both drivers, against netlists written from each slice's personality and the tiles'
  independently written schematics;
- the XOR of every tile (two-line, one-line, tap row; both drivers) against every kit standard
  cell in four orientations;
- klayout-pex of the 16-line slices (flat, their own pins only; 2.5D, capacitance only, as the
  macro's, since the strips' Activ is outside kpex's resistance model): the extracted netlist
  must hold every device of the slice's netlist;
- the tiles' size: driver area per product line.
Verdicts in build/drvcol/results.json, reports/drvcol.md. The LEF of the tiles is in
lef/zapla_array.lef (zapla.views.tile_lef); their function after extraction is the critical-path
bench's (zapla.char.array_bench, `make array`).
"""
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zapla.cells import column as C
from zapla.cells import drvcol as D
from zapla.cells.array import ROW_H

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "drvcol"
SIZES = (16, 17)                    # one segment of tap rows, and one row past it (odd: the one-line tile)


def _devices(cdl: str) -> int:
    return sum(1 for l in cdl.splitlines() if l[:1] in "MX")


def check_slice(n: int, variant: str, out: Path = OUT) -> dict:
    """Kit DRC and deep LVS of the slice of n lines; for 16, its extraction too."""
    from zapla.checks.drc import run_drc
    from zapla.checks.lvs import run_lvs
    ly, name, cdl, info = C.build_slice(n, variant)
    out.mkdir(parents=True, exist_ok=True)
    gds, net = out / f"{name}.gds", out / f"{name}.cdl"
    ly.write(str(gds))
    net.write_text(cdl)
    d = run_drc(gds, name, out / "drc" / name)
    l = run_lvs(gds, net, name, out / "lvs" / name, deep=True)
    res = {"lines": n, "variant": variant, "drc": d.summary(), "lvs": l.summary(),
           "clean": d.clean and l.clean, "tiles": [t for t, _, _ in info["tiles"]]}
    if n == SIZES[0]:
        res["pex"] = extract_slice(gds, net, name, cdl, out)
        res["clean"] = res["clean"] and res["pex"]["ok"]
    return res


def extract_slice(gds: Path, net: Path, name: str, cdl: str, out: Path) -> dict:
    """klayout-pex (2.5D, C only) of the slice flattened with its own pins: ok when it holds as
    many devices as the slice's netlist."""
    from zapla.char.array_pex import flat_copy
    from zapla.checks.pex import ExtractionError, extract
    out.mkdir(parents=True, exist_ok=True)
    pex = out / f"{name}.pex.spice"
    try:
        extract(flat_copy(gds, name, out / f"{name}_flat.gds"), net, name, pex, mode="CC")
    except ExtractionError as e:
        return {"ok": False, "why": str(e)}
    got = sum(1 for l in pex.read_text().splitlines() if re.match(r"^[MX]", l) and "sg13_lv_" in l)
    want = _devices(cdl)
    return {"ok": got == want, "devices": got, "want": want}


def xor_tiles() -> dict:
    """The tiles against every kit standard cell, four orientations: names of equal kit cells."""
    from zapla.checks.xor import equal_kit_cells, kit_cells
    import klayout.db as db
    kit = kit_cells()
    out = {}
    OUT.mkdir(parents=True, exist_ok=True)
    for variant in C.VARIANTS:
        ly, col, _ = C.column(3, variant, name=f"xor_{variant}")
        gds = OUT / f"tiles_{variant}.gds"
        ly.write(str(gds))
        for c in ly.each_cell():
            if c.name.startswith("zapla_drv"):
                out[c.name] = equal_kit_cells(gds, c.name, kit)
    return out


def tile_sizes() -> dict:
    out = {}
    for variant, blair in C.VARIANTS.items():
        p = D.pair(blair)
        out[p.name] = {"width_um": p.width, "height_um": D.PAIR_H,
                       "um2_per_line": round(p.width * ROW_H, 3)}
    return out


def main() -> int:
    from zapla.checks.kit import workers
    t0 = time.time()
    jobs = [(n, v) for v in C.VARIANTS for n in SIZES]
    with ThreadPoolExecutor(workers()) as ex:
        slices = dict(zip([f"{v}_{n}" for n, v in jobs], ex.map(lambda j: check_slice(*j), jobs)))
    xor = xor_tiles()
    sizes = tile_sizes()
    res = {"slices": slices, "xor": xor, "sizes": sizes}
    # per tile: clean when every slice of its driver is, and it equals no kit cell
    for variant, blair in C.VARIANTS.items():
        two, one = C.tile_names(blair)
        ok = all(s["clean"] for s in slices.values() if s["variant"] == variant)
        for t in (two, one):
            res[t] = {"clean": ok and not xor.get(t) and t in xor, **sizes.get(t, {})}
    res["pass"] = all(res[t]["clean"] for v, b in C.VARIANTS.items() for t in C.tile_names(b))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    lines = ["# Driver column sign-off", "",
             "Written by `make drvcol` (zapla.pla.column). Slices of 16 and of 17 product lines: the "
             "AND plane (3 inputs, pins on top), the driver column (zapla.cells.column: pair tiles "
             "between tap rows level with the AND plane's; 17 lines cross a tap row and end in the "
             "one-line tile) and the OR plane (2 outputs), every product line told apart by its "
             "crosspoints. Kit DRC (`--no_density`) and kit LVS (deep) against the netlist written "
             "from the slice's personality and the tiles' schematics (schematics/zapla_drv*.cdl); "
             "klayout-pex (2.5D, C only) of the 16-line slices; the XOR of every tile against the kit's "
             "standard cells.", "",
             "| slice | DRC | LVS | extraction |", "|---|---|---|---|"]
    for k, s in slices.items():
        px = s.get("pex")
        pxs = "-" if px is None else (f"{px['devices']} devices of {px['want']}" if "devices" in px else px["why"])
        lines.append(f"| {k} | {s['drc']} | {s['lvs']} | {pxs} |")
    lines += ["", "| tile | size um | um2 per product line | equal kit cells |", "|---|---|---|---|"]
    for t in sorted(xor):
        sz = sizes.get(t)
        lines.append(f"| {t} | " + (f"{sz['width_um']} x {sz['height_um']} | {sz['um2_per_line']}"
                                      if sz else "- | -") + f" | {', '.join(xor[t]) or 'none'} |")
    lines += ["", f"Run time: {time.time() - t0:.0f} s on {workers()} workers.", ""]
    (ROOT / "reports" / "drvcol.md").write_text("\n".join(lines))
    for k, s in slices.items():
        print(f"  {k}: DRC {s['drc']}, LVS {s['lvs']}" + (f", pex {s['pex']}" if "pex" in s else ""))
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
