"""Views of the library: LEF, Liberty and Verilog, each generated, never hand-edited."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def kit_point_delays() -> dict:
    """{(cell, input, output): (rise, fall)} at the typical corner and the kit's table point, for
    the Verilog specify blocks."""
    from zapla.char.bench import KIT_POINT
    from zapla.char.spice import CHECK_CORNERS
    from zapla.views.liberty_read import interpolate
    from zapla.char.bench import LOADS, SLEWS
    from zapla.char.run import load
    out = {}
    for cell, rec in load(CHECK_CORNERS[0]).items():
        for a in rec.get("arcs", {}).values():
            val = lambda e: interpolate(SLEWS, LOADS, [[r[e]["delay"] for r in row] for row in a["rows"]], *KIT_POINT)
            out[(cell, a["inp"], a["out"])] = (round(val("rise"), 3), round(val("fall"), 3))
        if "clkq" in rec:         # flops: CLK->Q at the kit's table point
            out[(cell, "CLK", "Q")] = tuple(round(d, 3) for d in clkq_at_kit_point(rec))
    return out


def clkq_at_kit_point(rec: dict) -> tuple[float, float]:
    """A flop's CLK->Q (rise, fall) ns at the kit's table point, from its characterisation
    record on the record's own grid (zapla_tmrdff's is smaller than the library's)."""
    from zapla.char.bench import KIT_POINT, LOADS, SLEWS
    from zapla.views.liberty_read import interpolate
    g = rec.get("grid", {"slews": SLEWS, "loads": LOADS})
    return tuple(interpolate(g["slews"], g["loads"], [[r[e]["delay"] for r in row] for row in rec["clkq"]],
                             *KIT_POINT) for e in ("rise", "fall"))


def write_all(out: Path | None = None) -> list[Path]:
    """LEF from the GDS, Liberty and Verilog from build/char; returns the paths written."""
    from zapla.char.spice import CORNERS
    from zapla.views.lef import write_lef
    from zapla.views.liberty import LIB_NAME, write_liberty
    from zapla.views.verilog import write_verilog
    out = Path(out) if out else ROOT
    from zapla.views.tile_lef import write_tile_lef
    paths = [out / "lef" / "zapla.lef", out / "lef" / "zapla_array.lef"]
    write_lef(paths[0])
    write_tile_lef(paths[1])
    for corner in CORNERS:
        p = out / "lib" / f"{LIB_NAME}_{corner}.lib"
        write_liberty(corner, p)
        paths.append(p)
    paths.append(out / "verilog" / "zapla.v")
    from zapla.cells import LIBERTY_CELLS
    write_verilog(paths[-1], names=LIBERTY_CELLS, delays=kit_point_delays())
    return paths
