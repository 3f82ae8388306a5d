"""Are the Liberty tables honest? Re-simulate an arc at a point and compare with the table's
interpolated value (within TOL)."""
from pathlib import Path

from zapla.cells import INFO
from zapla.char import bench
from zapla.char.spice import CORNERS
from zapla.views.liberty_read import lookup, parse

TOL = 0.10
KINDS = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
         ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


def check_point(lib_path: Path, cell: str, corner: str, slew: float, load: float, netlist: Path,
                workdir: Path, tol: float = TOL) -> tuple[list[str], list[str]]:
    """(problems, lines): every timing value of every arc of `cell` re-simulated at (slew, load)
    against the Liberty table; a problem per value more than `tol` off."""
    lib = parse(Path(lib_path).read_text())
    info = INFO[cell]
    problems, lines = [], []
    for arc in bench.arcs(info):
        row = bench.timing_slew(cell, info, CORNERS[corner], arc, slew, netlist, workdir, loads=(load,))[0]
        for (edge, key), kind in KINDS.items():
            table = lookup(lib, cell, arc.out, arc.inp, kind, slew, load)
            sim = row[edge][key]
            err = abs(table - sim) / sim
            lines.append(f"{cell} {arc.inp}->{arc.out} {kind} at {slew} ns / {load} pF: "
                         f"table {table:.4f}, simulated {sim:.4f} ({(table - sim) / sim * 100:+.1f} %)")
            if err > tol:
                problems.append(lines[-1])
    return problems, lines
