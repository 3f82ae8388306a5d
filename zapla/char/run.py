"""Extract every cell and characterise it at the three corners, in parallel.

    python -m zapla.char.run pex      # build/pex/<cell>.pex.spice
    python -m zapla.char.run full     # every table re-simulated: build/char/<corner>/<cell>.json
                                      # and the committed records lib/char/<cell>_<corner>.json
    python -m zapla.char.run char     # the records checked against the rebuilt cells and taken,
                                      # one point per cell re-simulated (zapla.char.verify), the
                                      # functional, tie and rail checks: build/char/<corner>/<cell>.json
    python -m zapla.char.run kitref   # the kit's equivalent cells on the same bench (build/char/kitref.json)

A record whose key (the cell's GDS, its extracted netlist, the bench version) is not the rebuilt
cell's stops `char` naming every such cell and `make char-full`. A failed extraction, simulation
or measurement stops the run naming cell, corner and point, and no result file of that run is
written (results are written only once every job has finished).
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from zapla.cells import CELLS, INFO, LIBERTY_CELLS
from zapla.char import bench, records, verify
from zapla.char.spice import CHECK_CORNERS, CORNERS, CharError
from zapla.checks.kit import workers
from zapla.checks.pex import extract
from zapla.library import BUILD, RESULTS, gds_path, schematic

PEX = BUILD / "pex"
CHAR = BUILD / "char"
SPOTS = CHAR / "spot.json"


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


def char_jobs(names, corners, tables: bool = True):
    """(key, description, fn) for every simulation of the library: the tables (`tables`) and
    the verdicts (functional at the check corners, tie DC, rail leakage), which every run
    simulates."""
    jobs = []
    for cname in corners:
        corner = CORNERS[cname]
        for n in names:
            info, net, wd = INFO[n], pex_path(n), CHAR / cname / n
            if info.kind == "comb" and tables:
                for arc in bench.arcs(info):
                    for s in bench.SLEWS:
                        jobs.append(((cname, n, "timing", arc, s), f"{n} {cname} {arc.inp}->{arc.out} {s}",
                                     lambda c=corner, n=n, i=info, a=arc, s=s, net=net, wd=wd:
                                     bench.timing_slew(n, i, c, a, s, net, wd)))
            if info.kind == "comb" and cname in CHECK_CORNERS:
                jobs.append(((cname, n, "functional"), f"{n} {cname} functional",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: bench.functional(n, i, c, net, wd)))
            if info.kind == "seq":
                jobs += seq_jobs(cname, corner, n, info, net, wd, tables)
            if info.kind in ("comb", "tiehi", "tielo") and tables:
                jobs.append(((cname, n, "leakage"), f"{n} {cname} leakage",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: bench.leakage(n, i, c, net, wd)))
            if info.kind in ("tiehi", "tielo"):
                jobs.append(((cname, n, "tie_dc"), f"{n} {cname} tie DC",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: bench.tie_dc(n, i, c, net, wd)))
            if info.kind in ("tap", "fill"):
                jobs.append(((cname, n, "rail_leak"), f"{n} {cname} rail leakage",
                             lambda c=corner, n=n, i=info, net=net, wd=wd: bench.rail_leak(n, i, c, net, wd)))
    return jobs


def seq_jobs(cname, corner, n, info, net, wd, tables: bool = True) -> list:
    """Edge-triggered cells: CLK->Q at every CLK slew of the cell's grid (seqbench.grid), setup
    and hold at its constraint slews, leakage (the tables), and the clocked functional check at
    the check corners."""
    from zapla.char import seqbench as sb
    g = sb.grid(n)
    jobs = []
    if tables:
        jobs += [((cname, n, "clkq", s), f"{n} {cname} CLK->Q {s}",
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


def layout_keys(names, gds_of=gds_path, netlist_of=pex_path) -> dict:
    """{cell: key} of the cells as rebuilt and extracted in this checkout."""
    return {n: records.layout_key(gds_of(n), netlist_of(n)) for n in names}


def read_records(names, corners, keys: dict, root: Path = records.RECORDS) -> dict:
    """{corner: {cell: tables}} from the committed records; every record whose key is not the
    rebuilt cell's is named in one RecordError."""
    out, bad = {}, []
    for cname in corners:
        for n in names:
            try:
                out.setdefault(cname, {})[n] = records.read(n, cname, keys[n], root)
            except records.RecordError as e:
                bad.append(str(e))
    if bad:
        raise records.RecordError("\n".join(bad))
    return out


def run_char(names=None, corners=None, full: bool = False) -> dict:
    """`full`: every table simulated, the records rewritten. Else the tables come from the
    records (once their keys are the rebuilt cells') and one point per timed cell is re-simulated
    against them (build/char/spot.json); a point off by more than verify.TOL is a failure."""
    names = list(names or LIBERTY_CELLS)
    corners = list(corners or CORNERS)
    missing = [n for n in names if not pex_path(n).exists()]
    if missing:
        raise CharError(f"no extracted netlist for {', '.join(missing)}: run pex first")
    keys = layout_keys(names)
    taken = {} if full else read_records(names, corners, keys)
    jobs = char_jobs(names, corners, tables=full)
    spots = verify.spot_jobs(names, [c for c in verify.SPOT_CORNERS if c in corners], pex_path,
                             lambda c, n: CHAR / c / n / "spot", None if full else taken)
    t0 = time.time()
    # the largest netlists' runs first, so they do not trail alone at the end of the pool
    every = spots + jobs
    order = sorted(range(len(every)), key=lambda i: -pex_path(every[i][0][1]).stat().st_size)
    done = _run_all([(every[i][1], every[i][2]) for i in order], "char")
    results = [None] * len(every)
    for i, r in zip(order, done):
        results[i] = r
    spot_res, results = results[:len(spots)], results[len(spots):]
    data = assemble(jobs, results)
    for cname, cells in taken.items():
        for n, tables in cells.items():
            data.setdefault(cname, {}).setdefault(n, {"cell": n, "corner": cname}).update(tables)
    checked = []
    for (key, _, _), res in zip(spots, spot_res):
        cname, n, what = key
        checked += verify.compare(n, cname, what, verify.table_values(data[cname][n], what),
                                  verify.sim_values(what, res))
    for cname, cells in data.items():
        for n, rec in cells.items():
            if full:     # the tables as recorded (rounded), so this run's views are CI's
                records.write(n, cname, rec, keys[n])
                rec.update(records.read(n, cname, keys[n]))
            p = CHAR / cname / f"{n}.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(rec, indent=1, sort_keys=True))
    SPOTS.write_text(json.dumps(checked, indent=1) + "\n")
    (CHAR / "time.txt").write_text(f"{len(jobs) + len(spots)} simulations, {time.time() - t0:.1f} s on "
                                   f"{workers()} workers\n")
    return data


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


def spot_failures() -> list[str]:
    """The re-simulated points more than allowed off their tables (build/char/spot.json)."""
    return [f"{r['line']}: over {r['allowed']:.4f}" for r in json.loads(SPOTS.read_text()) if not r["pass"]]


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
            bad = verdicts(data) + spot_failures()
            for b in bad:
                print("FAIL", b)
            print(f"char: {'all checks pass' if not bad else f'{len(bad)} failures'}; "
                  f"total {time.time() - t:.1f} s")
            return 1 if bad else 0
        else:
            print(__doc__)
            return 2
    except (CharError, records.RecordError) as e:
        print(f"\nERROR: {e}", file=sys.stderr)
        return 1
    print(f"{argv[0]}: {time.time() - t:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
