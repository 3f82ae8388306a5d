"""Are the tables honest? One point of every timed cell re-simulated against its table.

`make test` takes every cell's tables from its committed record (zapla.char.records) and
re-simulates this much of them, at typ and at slow:
- a combinational cell: its first arc at SPOT (a slew and a load between grid points), delay and
  transition of both output edges, against the bilinear interpolation of the table;
- an edge-triggered cell: CLK->Q at SPOT the same way, and the setup of D rising at the first
  point of its constraint table, bisected as the table was.
A value more than TOL off the table (a constraint: TOL or twice the bisection step, whichever is
larger) fails, naming cell, corner, arc, kind and point.
"""
from zapla.cells import INFO
from zapla.char import bench
from zapla.char import seqbench as sb
from zapla.char.spice import CHECK_CORNERS, CORNERS
from zapla.views.liberty_read import interpolate

SPOT = (0.25, 0.05)        # slew ns, load pF: between the grid's 0.174-0.3294 ns and 0.039-0.0648 pF
SPOT_CORNERS = CHECK_CORNERS
TOL = 0.10
EDGES = ("rise", "fall")
KINDS = ("delay", "transition")


def timed(names) -> list[str]:
    """The cells with timing tables: combinational and edge-triggered."""
    return [n for n in names if INFO[n].kind in ("comb", "seq")]


def spot_jobs(names, corners, netlist_of, workdir_of) -> list:
    """(key, description, fn) for every re-simulated point; key = (corner, cell, what)."""
    slew, load = SPOT
    jobs = []
    for cname in corners:
        corner = CORNERS[cname]
        for n in timed(names):
            info, net, wd = INFO[n], netlist_of(n), workdir_of(cname, n)
            if info.kind == "comb":
                arc = bench.arcs(info)[0]
                jobs.append(((cname, n, f"{arc.inp}->{arc.out}"), f"{n} {cname} {arc.inp}->{arc.out} spot",
                             lambda c=corner, n=n, i=info, a=arc, net=net, wd=wd:
                             bench.timing_slew(n, i, c, a, slew, net, wd, loads=(load,))[0]))
            else:
                cs = sb.grid(n).constraint_slews[0]
                jobs.append(((cname, n, "CLK->Q"), f"{n} {cname} CLK->Q spot",
                             lambda c=corner, n=n, i=info, net=net, wd=wd:
                             sb.clk_to_q(n, i, c, slew, net, wd, loads=(load,))[0]))
                jobs.append(((cname, n, "setup"), f"{n} {cname} setup rise spot",
                             lambda c=corner, n=n, i=info, net=net, wd=wd, cs=cs:
                             sb.constraint(n, i, c, "setup", "rise", cs, cs, net, wd)))
    return jobs


def table_values(rec: dict, what: str) -> dict:
    """The record's values at the point `what` is re-simulated at: {(edge, kind): value} for an
    arc or CLK->Q, {('rise', 'setup'): value} for the setup."""
    slew, load = SPOT
    if what == "setup":
        return {("rise", "setup"): rec["constraints"]["setup"]["rise"][0][0]}
    if what == "CLK->Q":
        g, rows = rec["grid"], rec["clkq"]
        i1, i2 = g["slews"], g["loads"]
    else:
        rows = rec["arcs"][what]["rows"]
        i1, i2 = bench.SLEWS, bench.LOADS
    return {(e, k): interpolate(i1, i2, [[r[e][k] for r in row] for row in rows], slew, load)
            for e in EDGES for k in KINDS}


def sim_values(what: str, result) -> dict:
    if what == "setup":
        return {("rise", "setup"): result}
    return {(e, k): result[e][k] for e in EDGES for k in KINDS}


def compare(cell: str, corner: str, what: str, table: dict, sim: dict, tol: float = TOL) -> list[dict]:
    """One row per value: table, simulated, the error allowed and whether it is within."""
    rows = []
    for (edge, kind), t in table.items():
        s = sim[(edge, kind)]
        allowed = max(tol * abs(s), 2 * sb.BISECT_NS) if kind == "setup" else tol * abs(s)
        at = "constraint point" if kind == "setup" else f"{SPOT[0]} ns / {SPOT[1]} pF"
        rows.append({"cell": cell, "corner": corner, "arc": what, "edge": edge, "kind": kind,
                     "table": t, "simulated": s, "allowed": allowed,
                     "pass": abs(t - s) <= allowed,
                     "line": f"{cell} {corner} {what} {edge} {kind} at {at}: table {t:.4f}, "
                             f"simulated {s:.4f} ({(t - s) / s * 100 if s else float('inf'):+.1f} %)"})
    return rows
