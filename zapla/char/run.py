"""Extract every cell and characterise it at the three corners, in parallel.

    python -m zapla.char.run pex      # build/pex/<cell>.pex.spice
    python -m zapla.char.run char     # build/char/<corner>/<cell>.json, then the functional verdicts
    python -m zapla.char.run full     # the same, with the tables of the HEAVY cells re-simulated
                                      # and written to lib/char (committed) too
    python -m zapla.char.run kitref   # the kit's equivalent cells on the same bench (build/char/kitref.json)

A failed extraction, simulation or measurement stops the run naming cell, corner and point, and
no result file of that run is written (results are written only once every job has finished).
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from zapla.cells import CELLS, INFO, LIBERTY_CELLS
from zapla.char import bench
from zapla.char.spice import CHECK_CORNERS, CORNERS, CharError
from zapla.checks.kit import workers
from zapla.checks.pex import extract
from zapla.library import BUILD, RESULTS, ROOT, SCHEMATICS, gds_path, schematic

PEX = BUILD / "pex"
CHAR = BUILD / "char"
# zapla_tmrdff's tables cost about 50 min of CPU (leakage settles over 400 ns on 3745 R and C; see
# seqbench.GRIDS), a CI run's whole margin on 2 cores. `char` re-simulates its functional checks
# and one CLK->Q point per corner, compares the point with the committed record (lib/char) within
# SPOT_TOL, and only then takes that record for the Liberty; `full` (make's main job) redoes all.
HEAVY = ("zapla_tmrdff",)
COMMITTED = ROOT / "lib" / "char"
SPOT_TOL = 0.02


def pex_path(cell: str) -> Path:
    return PEX / f"{cell}.pex.spice"


def _run_all(jobs: list, label: str) -> list:
    """Run (description, fn) jobs on `workers()` threads with a progress line; stop on the first
    error, naming it."""
    t0, done, results = time.time(), 0, [None] * len(jobs)
    with ThreadPoolExecutor(workers()) as ex:
        futs = {ex.submit(fn): (i, what) for i, (what, fn) in enumerate(jobs)}
        for f in as_completed(futs):
            i, what = futs[f]
            try:
                results[i] = f.result()
            except Exception:
                for g in futs:
                    g.cancel()
                raise
            done += 1
            print(f"\r  {label}: {done}/{len(jobs)} ({time.time() - t0:.0f} s) {what:<60}",
                  end="", flush=True)
    print(f"\n  {label}: {len(jobs)} jobs in {time.time() - t0:.1f} s on {workers()} workers")
    return results


def run_pex(names=None) -> None:
    names = list(names or CELLS)
    PEX.mkdir(parents=True, exist_ok=True)
    _run_all([(n, lambda n=n: extract(gds_path(n), schematic(n), n, pex_path(n)))
              for n in names], "pex")


def char_jobs(names, corners):
    """(key, description, fn) for every simulation the library needs."""
    jobs = []
    for cname in corners:
        corner = CORNERS[cname]
        for n in names:
            info, net, wd = INFO[n], pex_path(n), CHAR / cname / n
            if info.kind == "comb":
                for arc in bench.arcs(info):
                    for s in bench.SLEWS:
                        jobs.append(((cname, n, "timing", arc, s), f"{n} {cname} {arc.inp}->{arc.out} {s}",
                                     lambda c=corner, n=n, i=info, a=arc, s=s, net=net, wd=wd:
                                     bench.timing_slew(n, i, c, a, s, net, wd)))
                if cname in CHECK_CORNERS:
                    jobs.append(((cname, n, "functional"), f"{n} {cname} functional",
                                 lambda c=corner, n=n, i=info, net=net, wd=wd: bench.functional(n, i, c, net, wd)))
            if info.kind == "seq":
                jobs += seq_jobs(cname, corner, n, info, net, wd)
            if info.kind in ("comb", "tiehi", "tielo"):
                jobs.append(((cname, n, "leakage"), f"{n} {cname} leakage",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: bench.leakage(n, i, c, net, wd)))
            if info.kind in ("tiehi", "tielo"):
                jobs.append(((cname, n, "tie_dc"), f"{n} {cname} tie DC",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: bench.tie_dc(n, i, c, net, wd)))
            if info.kind in ("tap", "fill"):
                jobs.append(((cname, n, "rail_leak"), f"{n} {cname} rail leakage",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: bench.rail_leak(n, i, c, net, wd)))
    return jobs


def seq_jobs(cname, corner, n, info, net, wd) -> list:
    """Edge-triggered cells: CLK->Q at every CLK slew of the cell's grid (seqbench.grid), setup
    and hold at its constraint slews, leakage, and the clocked functional check at the check
    corners."""
    from zapla.char import seqbench as sb
    g = sb.grid(n)
    jobs = [((cname, n, "clkq", s), f"{n} {cname} CLK->Q {s}",
             lambda c=corner, s=s: sb.clk_to_q(n, info, c, s, net, wd, loads=g.loads)) for s in g.slews]
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for cs in g.constraint_slews:
                for ds in g.constraint_slews:
                    jobs.append(((cname, n, "constraint", kind, edge, cs, ds),
                                 f"{n} {cname} {kind} {edge} {cs}/{ds}",
                                 lambda c=corner, k=kind, e=edge, cs=cs, ds=ds:
                                 sb.constraint(n, info, c, k, e, cs, ds, net, wd)))
    jobs.append(((cname, n, "leakage"), f"{n} {cname} leakage",
                 lambda c=corner: sb.leakage(n, info, c, net, wd)))
    if cname in CHECK_CORNERS:
        jobs.append(((cname, n, "functional"), f"{n} {cname} functional",
                     lambda c=corner: sb.functional(n, info, c, net, wd)))
    return jobs


def assemble(jobs, results) -> dict:
    """{corner: {cell: record}} from the finished jobs."""
    out: dict = {}
    for (key, _, _), res in zip(jobs, results):
        cname, n, kind = key[:3]
        rec = out.setdefault(cname, {}).setdefault(n, {"cell": n, "corner": cname})
        if kind == "timing":
            arc, slew = key[3], key[4]
            a = rec.setdefault("arcs", {}).setdefault(f"{arc.inp}->{arc.out}", {
                "inp": arc.inp, "out": arc.out, "positive": arc.positive,
                "side": dict(arc.side), "rows": {}})
            a["rows"][bench.SLEWS.index(slew)] = res
        elif kind == "clkq":
            rec.setdefault("clkq", {})[key[3]] = res
        elif kind == "constraint":
            from zapla.char.seqbench import grid
            CS = grid(n).constraint_slews
            k, edge, cs, ds = key[3:]
            t = rec.setdefault("constraints", {}).setdefault(k, {}).setdefault(
                edge, [[None] * len(CS) for _ in CS])
            t[CS.index(cs)][CS.index(ds)] = res
        else:
            rec[kind] = res
    for cname, cells in out.items():
        for rec in cells.values():
            for a in rec.get("arcs", {}).values():
                a["rows"] = [a["rows"][i] for i in range(len(bench.SLEWS))]
            if "clkq" in rec:     # rows per CLK slew, in the cell's grid order, with the grid
                from zapla.char.seqbench import grid
                g = grid(rec["cell"])
                rec["clkq"] = [rec["clkq"][s] for s in g.slews]
                rec["grid"] = {"slews": list(g.slews), "loads": list(g.loads),
                               "constraint_slews": list(g.constraint_slews)}
    return out


def run_char(names=None, corners=None, full: bool = False) -> dict:
    names = list(names or LIBERTY_CELLS)
    corners = list(corners or CORNERS)
    missing = [n for n in names if not pex_path(n).exists()]
    if missing:
        raise CharError(f"no extracted netlist for {', '.join(missing)}: run pex first")
    heavy = [] if full else [n for n in names if n in HEAVY]
    # the heavy cells' long runs first, so they do not trail alone at the end of the pool
    jobs = spot_jobs(heavy, corners) + char_jobs([n for n in names if n not in heavy], corners)
    t0 = time.time()
    results = _run_all([(d, f) for _, d, f in jobs], "char")
    data = assemble([j for j in jobs if j[0][2] != "spot"], [r for j, r in zip(jobs, results) if j[0][2] != "spot"])
    for (key, _, _), res in zip(jobs, results):
        if key[2] == "spot":
            data.setdefault(key[0], {})[key[1]] = _committed_after_spot(key[0], key[1], res)
    for (key, _, _), res in zip(jobs, results):
        if key[2] == "functional" and key[1] in heavy:
            data[key[0]][key[1]]["functional"] = res
    for cname, cells in data.items():
        for n, rec in cells.items():
            p = CHAR / cname / f"{n}.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(rec, indent=1, sort_keys=True))
            if full and n in HEAVY:
                c = COMMITTED / f"{n}_{cname}.json"
                c.parent.mkdir(parents=True, exist_ok=True)
                c.write_text(json.dumps({k: v for k, v in rec.items() if k != "functional"},
                                        indent=1, sort_keys=True) + "\n")
    (CHAR / "time.txt").write_text(f"{len(jobs)} simulations, {time.time() - t0:.1f} s on {workers()} workers\n")
    return data


def spot_jobs(names, corners) -> list:
    """For a HEAVY cell: CLK->Q at the grid's first slew and middle load, and the functional check
    at the check corners."""
    from zapla.char import seqbench as sb
    jobs = []
    for cname in corners:
        corner = CORNERS[cname]
        for n in names:
            info, net, wd, g = INFO[n], pex_path(n), CHAR / cname / n, sb.grid(n)
            load = g.loads[len(g.loads) // 2]
            jobs.append(((cname, n, "spot"), f"{n} {cname} CLK->Q spot point",
                         lambda c=corner, n=n, i=info, net=net, wd=wd, s=g.slews[0], l=load:
                         (s, l, sb.clk_to_q(n, i, c, s, net, wd, loads=(l,))[0])))
            if cname in CHECK_CORNERS:
                jobs.append(((cname, n, "functional"), f"{n} {cname} functional",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: sb.functional(n, i, c, net, wd)))
    return jobs


def _committed_after_spot(cname: str, n: str, spot) -> dict:
    """The committed record of a HEAVY cell, once the re-simulated point agrees with it."""
    p = COMMITTED / f"{n}_{cname}.json"
    if not p.exists():
        raise CharError(f"{n} {cname}: no committed record {p}: run `python -m zapla.char.run full`")
    rec = json.loads(p.read_text())
    slew, load, row = spot
    g = rec["grid"]
    old = rec["clkq"][g["slews"].index(slew)][g["loads"].index(load)]
    for edge in ("rise", "fall"):
        for k in ("delay", "transition"):
            a, b = old[edge][k], row[edge][k]
            if abs(a - b) > SPOT_TOL * abs(b):
                raise CharError(f"{n} {cname} CLK->Q {edge} {k} at {slew} ns / {load} pF: committed "
                                f"{a:.4f}, re-simulated {b:.4f} (over {SPOT_TOL:.0%}): run "
                                f"`python -m zapla.char.run full`")
    return dict(rec, cell=n, corner=cname)


def cell_failures(n: str, cname: str, rec: dict) -> list[str]:
    """One cell's functional, tie and rail-leakage failures at one corner (empty = all pass)."""
    bad = list(rec.get("functional", []))
    for k in ("tie_dc", "rail_leak"):
        if k in rec and not rec[k]["pass"]:
            bad.append(f"{n} {cname} {k}: {rec[k]}")
    return bad


def verdicts(data: dict) -> list[str]:
    """Functional, tie and rail-leakage failures across all corners (empty = all pass)."""
    return [b for cname, cells in data.items() for n, rec in cells.items()
            for b in cell_failures(n, cname, rec)]


def save_functional(data: dict, out: Path = RESULTS / "functional.json") -> None:
    """build/results/functional.json: per cell, clean when every corner's functional, tie and
    rail checks passed, with the corners run and the failures (the figures list reads it). A run
    on some cells keeps the others' verdicts."""
    rows = json.loads(out.read_text()) if out.exists() else {}
    cells = {n for c in data.values() for n in c}
    for n in cells:
        got = {c: cell_failures(n, c, data[c][n]) for c in data if n in data[c]}
        rows[n] = {"clean": not any(got.values()), "corners": sorted(got),
                   "failures": [b for bs in got.values() for b in bs]}
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(rows, indent=1, sort_keys=True) + "\n")
    tmp.replace(out)


def load(corner: str, names=None) -> dict:
    return {n: json.loads((CHAR / corner / f"{n}.json").read_text()) for n in (names or LIBERTY_CELLS)}


def run_kitref() -> dict:
    from zapla.char.kitref import measure, save
    from zapla.library import KIT_EQUIV
    pairs = [(ours, kit) for ours, kit in KIT_EQUIV.items() if INFO[ours].kind == "comb"]
    res = _run_all([(kit, lambda o=ours, k=kit: measure(k, o, CHAR / "kitref" / k)) for ours, kit in pairs],
                   "kitref")
    data = {ours: r for (ours, _), r in zip(pairs, res)}
    save(data, CHAR / "kitref.json")
    return data


def main(argv) -> int:
    t = time.time()
    try:
        if argv[:1] == ["pex"]:
            run_pex(argv[1:] or None)
        elif argv[:1] == ["kitref"]:
            run_kitref()
        elif argv[:1] in (["char"], ["full"]):
            data = run_char(argv[1:] or None, full=argv[0] == "full")
            save_functional(data)
            bad = verdicts(data)
            for b in bad:
                print("FAIL", b)
            print(f"char: {'all checks pass' if not bad else f'{len(bad)} failures'}; "
                  f"total {time.time() - t:.1f} s")
            return 1 if bad else 0
        else:
            print(__doc__)
            return 2
    except CharError as e:
        print(f"\nERROR: {e}", file=sys.stderr)
        return 1
    print(f"{argv[0]}: {time.time() - t:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
