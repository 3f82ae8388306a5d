"""Are the tables honest? One point of every timed cell re-simulated against its table.

`make test` takes every cell's tables from its committed record (zapla.char.records) and
re-simulates this much of them, at typ and at slow:
- a combinational cell: its first arc at SPOT (a slew and a load between grid points), delay and
  transition of both output edges, against the bilinear interpolation of the table;
- an edge-triggered cell: CLK->Q at SPOT the same way, and the setup of D rising at the first
  point of its constraint table: D settled the table's setup plus the allowance before CLK must be
  taken, and the setup less the allowance must not (a bracket of two runs; where the tables are
  being simulated anyway, `make char-full`, the bisection's value is compared instead).
A value more than TOL off the table (a setup: TOL or twice the bisection step, whichever is larger)
fails, naming cell, corner, arc, kind and point.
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


def setup_allowed(table: float) -> float:
    return max(TOL * abs(table), 2 * sb.BISECT_NS)


def spot_jobs(names, corners, netlist_of, workdir_of, records: dict | None = None) -> list:
    """(key, description, fn) for every re-simulated point; key = (corner, cell, what).
    `records` ({corner: {cell: tables}}): the setup is bracketed around their value; without
    them it is bisected."""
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
                continue
            cs = sb.grid(n).constraint_slews[0]
            jobs.append(((cname, n, "CLK->Q"), f"{n} {cname} CLK->Q spot",
                         lambda c=corner, n=n, i=info, net=net, wd=wd:
                         sb.clk_to_q(n, i, c, slew, net, wd, loads=(load,))[0]))
            if records is None:
                fn = lambda c=corner, n=n, i=info, net=net, wd=wd, cs=cs: \
                    sb.constraint(n, i, c, "setup", "rise", cs, cs, net, wd)
            else:
                t = table_values(records[cname][n], "setup")[("rise", "setup")]
                a = setup_allowed(t)
                fn = lambda c=corner, n=n, i=info, net=net, wd=wd, cs=cs, t=t, a=a: \
                    sb.setup_bracket(n, i, c, "rise", cs, cs, t - a, t + a, net, wd)
            jobs.append(((cname, n, "setup"), f"{n} {cname} setup rise spot", fn))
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
    """One row per value: table, simulated, the error allowed and whether it is within. A setup
    bracket (a dict from seqbench.setup_bracket) passes when D was taken above and not below."""
    rows = []
    for (edge, kind), t in table.items():
        s = sim[(edge, kind)]
        if isinstance(s, dict):
            ok = s["taken_above"] and not s["taken_below"]
            rows.append({"cell": cell, "corner": corner, "arc": what, "edge": edge, "kind": kind,
                         "table": t, "simulated": None, "allowed": s["above"] - t, "pass": ok,
                         "line": f"{cell} {corner} {what} {edge} {kind} at constraint point: table "
                                 f"{t:.4f}, D {'taken' if s['taken_above'] else 'NOT taken'} at "
                                 f"{s['above']:.4f} ns, {'taken' if s['taken_below'] else 'not taken'} "
                                 f"at {s['below']:.4f} ns"})
            continue
        allowed = setup_allowed(s) if kind == "setup" else tol * abs(s)
        at = "constraint point" if kind == "setup" else f"{SPOT[0]} ns / {SPOT[1]} pF"
        rows.append({"cell": cell, "corner": corner, "arc": what, "edge": edge, "kind": kind,
                     "table": t, "simulated": s, "allowed": allowed,
                     "pass": abs(t - s) <= allowed,
                     "line": f"{cell} {corner} {what} {edge} {kind} at {at}: table {t:.4f}, "
                             f"simulated {s:.4f} ({(t - s) / s * 100 if s else float('inf'):+.1f} %)"})
    return rows
