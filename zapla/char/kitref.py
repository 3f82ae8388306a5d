"""The kit's equivalent cells measured on our own bench, so ratios compare like with like.

The kit's Liberty was made with another characteriser and method (its inv_1 is 9 % slower than
its own netlist on our bench, its buf_1 3 % faster), so beside the kit's Liberty numbers the report
gives the kit's cells extracted with the same klayout-pex 2.5D run and simulated with the same
bench as ours. Nothing of the kit's cells is copied: their GDS and CDL are read where they lie.
"""
import json
from pathlib import Path

from zapla.cells import INFO
from zapla.char import bench
from zapla.char.spice import CORNERS
from zapla.checks.kit import KIT
from zapla.checks.pex import extract

KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
CORNER = "typ_1p20V_25C"


def measure(kit_cell: str, ours: str, workdir: Path) -> dict:
    """Delay, transition, energy and input capacitance of the kit cell at the kit's table point,
    plus leakage averaged over input states, on the extracted kit layout."""
    info = INFO[ours]
    net = extract(KIT_GDS, KIT_CDL, kit_cell, workdir / f"{kit_cell}.pex.spice")
    c = CORNERS[CORNER]
    arc = bench.arcs(info)[0]
    slew, load = bench.KIT_POINT
    row = bench.timing_slew(kit_cell, info, c, arc, slew, net, workdir / "sim",
                            loads=(load,))[0]
    leak = bench.leakage(kit_cell, info, c, net, workdir / "sim")
    return {"kit_cell": kit_cell, "row": row,
            "leakage": sum(x["power"] for x in leak) / len(leak)}


def save(results: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1, sort_keys=True))
