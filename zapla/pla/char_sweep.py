"""The characterisation sweep of specification 10.1: personalities through `zapla build --signoff
--char`, every truth-table row at tt and ss after extraction and the macro Liberty written.

    python -m zapla.pla.char_sweep         # make char-sweep (in make): every case below
    python -m zapla.pla.char_sweep ci      # make char-sweep-ci (in make test): the CI subset

The cases: the personalities of tests/cases/char_*.pla, written directly for the kinds a state
machine produces (an output always 0 or always 1, a single product term, a single input, an output
that changes once over the rows in order), each in all four (driver, TMR) combinations; and
RANDOM shapes drawn with a fixed seed over 1-8 inputs, 1-9 outputs and 1-38 terms
(zapla.pla.sweep.personality_text: the minimised cover has exactly the shape's terms), each in
one combination taken in turn. A case's kinds are computed from its minimised cover, not typed.

A case passes when `zapla build` exits 0, its report says every row of the truth table passed at
each check corner, and a Liberty per check corner is written and read by OpenSTA without error.
A case that fails is listed with its reason; it is not replaced. In the CI subset a failing case
fails the run unless MISSES names it with its reason (none do today).

Results: build/char_sweep/results.json; `make char-sweep` also writes reports/char_sweep.md and
reports/char_sweep.json (the figure char_sweep_pass reads pass_fraction).
"""
import json
import os
import random
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from zapla.char.spice import CHECK_CORNERS
from zapla.library import BUILD, ROOT
from zapla.pla import macro as M
from zapla.pla.sweep import SEED as SHAPE_SEED, Shape, max_terms, personality_text

OUT = BUILD / "char_sweep"
RESULTS = OUT / "results.json"
REPORT_MD = ROOT / "reports" / "char_sweep.md"
REPORT_JSON = ROOT / "reports" / "char_sweep.json"
CASES = ROOT / "tests" / "cases"
SEED = 38                      # the random shapes' draw: the same shapes on every run
RANDOM = 16                    # random shapes in the full sweep
MAX_IN, MAX_OUT = 8, M.MAX_OUT_TMR   # the random shapes' range (terms: 1 to the limit)
COMBOS = (("condeval", True), ("blair", True), ("condeval", False), ("blair", False))
KINDS = ("output always 0", "output always 1", "single product term", "single input",
         "output changes once in the row order")
# the CI subset: each named personality once, each kind, both drivers, with and without TMR
CI = (("char_3x5x3_unused", "condeval", True), ("char_and2_zero", "condeval", True),
      ("char_buf", "blair", True), ("char_inv", "condeval", False),
      ("char_and4", "blair", False), ("char_const1", "condeval", True),
      ("char_const1", "blair", False), ("char_xor2", "blair", True))
# cases that fail today, each with its reason: listed in the report, not failing the CI subset
MISSES: dict[str, str] = {}


@dataclass(frozen=True)
class Case:
    name: str                  # also the macro's name, after "zapla_"
    variant: str
    tmr: bool
    pla: str = ""              # a tests/cases file stem, or
    shape: Shape | None = None  # a random shape (zapla.pla.sweep's personality)

    def text(self) -> str:
        if self.shape:
            return personality_text(self.shape, SHAPE_SEED)
        return (CASES / f"{self.pla}.pla").read_text()


def _name(stem: str, variant: str, tmr: bool) -> str:
    return f"{stem.removeprefix('char_')}_{variant[0]}{'t' if tmr else 'n'}"


def named() -> list[str]:
    return sorted(p.stem for p in CASES.glob("char_*.pla"))


def random_shapes() -> list[Shape]:
    """RANDOM shapes: inputs, outputs, then a term count up to the most the shape holds, literals
    sparse or dense, the (driver, TMR) combination in turn."""
    rng = random.Random(SEED)
    out = []
    for k in range(RANDOM):
        n_in, n_out = rng.randint(1, MAX_IN), rng.randint(1, MAX_OUT)
        n_terms = rng.randint(1, max_terms(n_in, n_out))
        variant, tmr = COMBOS[k % len(COMBOS)]
        out.append(Shape(n_in, n_out, n_terms, rng.choice(("sparse", "dense")), variant, tmr))
    return out


def full() -> list[Case]:
    cases = [Case(_name(p, v, t), v, t, pla=p) for p in named() for v, t in COMBOS]
    return cases + [Case(s.name, s.variant, s.tmr, shape=s) for s in random_shapes()]


def ci() -> list[Case]:
    return [Case(_name(p, v, t), v, t, pla=p) for p, v, t in CI]


def kinds(m: M.Macro) -> list[str]:
    """The degenerate kinds a planned macro's minimised cover holds (KINDS)."""
    from zapla.pla.macro_char import implemented
    n = len(m.inputs)
    full_set = (1 << (1 << n)) - 1
    sets = implemented(m)
    got = set()
    for s in sets:
        if s == 0:
            got.add("output always 0")
        elif s == full_set:
            got.add("output always 1")
        else:
            seq = [s >> r & 1 for r in range(1 << n)]
            if sum(a != b for a, b in zip(seq, seq[1:])) == 1:
                got.add("output changes once in the row order")
    if len(m.and_rows) == 1:
        got.add("single product term")
    if n == 1:
        got.add("single input")
    return [k for k in KINDS if k in got]


# --- one case through zapla build ----------------------------------------------------------------
def _report_rows(rep: str, corner: str) -> tuple[int, str] | None:
    m = re.search(rf"^\| truth table at {re.escape(corner)} \| (\d+) rows, (.+?) \|$", rep, re.M)
    return (int(m.group(1)), m.group(2)) if m else None


def liberty_reads(libs: list[Path], cell: str, work: Path) -> str | None:
    """None if OpenSTA reads every Liberty and finds the cell, else what it said."""
    tcl = work / "read_lib.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in libs) +
                   f"report_lib_cell {libs[0].stem}/{cell}\nexit\n")
    try:
        p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    except FileNotFoundError:
        return "OpenSTA (sta) is not on PATH"
    out = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"error|warning", out, re.I) or cell not in out:
        return f"OpenSTA on the Liberty (exit {p.returncode}): {out.strip()[-300:]}"
    return None


def run_case(c: Case, root: Path = OUT) -> dict:
    d = root / c.name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    pla = d / f"{c.name}.pla"
    pla.write_text(c.text())
    out = d / "macro"
    cell = f"zapla_{c.name}"
    cmd = [sys.executable, "-m", "zapla.pla.cli", "build", os.path.relpath(pla, ROOT), "--out",
           os.path.relpath(out, ROOT), "--name", cell, "--variant", c.variant,
           *(["--no-tmr"] if not c.tmr else []), "--signoff", "--char"]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT,
                       env={**os.environ, "PYTHONPATH": str(ROOT)})
    mp = M.plan(pla)
    r = {"case": c.name, "source": f"tests/cases/{c.pla}.pla" if c.pla else c.shape.describe(),
         "inputs": len(mp.inputs), "outputs": len(mp.outputs), "terms": len(mp.and_rows),
         "variant": c.variant, "tmr": c.tmr, "kinds": kinds(mp), "exit": p.returncode,
         "seconds": round(time.time() - t0, 1)}
    rep = (out / "report.md").read_text() if (out / "report.md").exists() else None
    libs = [out / f"{cell}_{corner}.lib" for corner in CHECK_CORNERS]
    r.update(judge(r["inputs"], p.returncode, p.stderr, rep, libs, cell, d))
    return r


def judge(n_in: int, exit_code: int, stderr: str, rep: str | None, libs: list[Path], cell: str,
          work: Path) -> dict:
    """A case's verdict from what `zapla build` left: its exit code and stderr, report.md (None if
    missing) and the Liberty files (one per check corner). Any reason fails the case."""
    reasons, rows = [], {}
    lines = [l for l in stderr.splitlines() if l.strip()]
    reasons += [l for l in lines if l.startswith("zapla build:") or "Error" in l][-5:]
    if exit_code != 0 and not reasons:
        reasons.append(lines[-1] if lines else f"exit {exit_code}")
    if rep is None:
        reasons.append("no report.md")
    for corner in CHECK_CORNERS:
        got = _report_rows(rep or "", corner)
        rows[corner] = got[0] if got else None
        if got is None:
            reasons.append(f"{corner}: no truth-table verdict in report.md")
        elif got != (1 << n_in, "pass"):
            reasons.append(f"{corner}: truth table {got[0]} rows, {got[1]}")
    fixed = None
    if exit_code == 0:
        missing = [x.name for x in libs if not x.is_file()]
        if missing:
            reasons.append(f"no Liberty: {', '.join(missing)}")
        else:
            said = liberty_reads(libs, cell, work)
            if said:
                reasons.append(said)
            fixed = len(re.findall(r"no timing arc", libs[0].read_text()))
    elif any(x.exists() for x in libs):
        reasons.append("a Liberty was written for a macro that failed")
    return {"reasons": reasons, "rows": rows, "fixed": fixed,
            "pass": exit_code == 0 and not reasons}


def jobs() -> int:
    """Cases at once: one per CPU this process may use (a case's sign-off and extraction take one
    or two threads; its truth-table runs, a few of them at once, come last)."""
    return len(os.sched_getaffinity(0))


def revision() -> str:
    """The checkout's commit, with '+changes' when files differ from it (the run names it)."""
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "no git commit"
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def run(cases: list[Case], root: Path = OUT, keep: bool = False) -> dict:
    t0 = time.time()
    started = time.strftime("%Y-%m-%d", time.gmtime())
    res = {}
    # the largest first: a late start of a long case would set the wall time
    order = sorted(cases, key=lambda c: -(c.shape.n_terms * c.shape.n_out * 2 ** c.shape.n_in
                                          if c.shape else 0))
    with ThreadPoolExecutor(jobs()) as ex:
        futs = {ex.submit(run_case, c, root): c for c in order}
        for f in as_completed(futs):
            c = futs[f]
            try:
                r = f.result()
            except Exception as e:                   # a fault of the sweep itself: shown, kept
                r = {"case": c.name, "variant": c.variant, "tmr": c.tmr, "pass": False,
                     "reasons": [f"the sweep failed on it: {e!r}"], "kinds": []}
            r["miss"] = MISSES.get(c.name)
            res[c.name] = r
            made = root / c.name / "macro"
            if r["pass"] and not keep and made.is_dir():
                for x in made.iterdir():             # the layout and the runs: rebuilt, not kept
                    if x.suffix not in (".md", ".lib", ".json"):
                        shutil.rmtree(x) if x.is_dir() else x.unlink()
            if not r["pass"]:
                print(f"  char-sweep: {c.name} FAILED: {'; '.join(r['reasons'][:3])}", flush=True)
    passed = [r for r in res.values() if r["pass"]]
    # a failing case not listed fails the gate; so does a listed miss that now passes (its entry
    # in MISSES is then out of date and must go)
    gate = [r for r in res.values() if r["pass"] == bool(r["miss"])]
    return {"pass": not gate, "commit": revision(), "date": started, "seed": SEED, "tried": len(res), "passed": len(passed),
            "pass_fraction": round(len(passed) / max(len(res), 1), 4),
            "misses": {n: r["miss"] for n, r in res.items() if r["miss"]},
            "kinds_held": sorted({k for r in res.values() for k in r.get("kinds", [])}),
            "seconds": round(time.time() - t0, 1), "jobs": jobs(),
            "cases": {n: res[n] for n in sorted(res)}}


# --- reports ---------------------------------------------------------------------------------------
def write_reports(res: dict) -> None:
    short = {k: v for k, v in res.items() if k != "cases"}
    short["cases"] = {n: {k: r.get(k) for k in ("source", "inputs", "outputs", "terms", "variant",
                                                "tmr", "kinds", "pass", "reasons", "fixed")}
                      for n, r in res["cases"].items()}
    REPORT_JSON.write_text(json.dumps(short, indent=1) + "\n")
    L = ["# Characterisation sweep (specification 10.1)", "",
         f"Written by `make char-sweep` (zapla.pla.char_sweep) at {res['commit']} on {res['date']}. "
         "Each case is built by `zapla build "
         "--signoff --char`: the kit's DRC and LVS, the whole macro extracted (klayout-pex 2.5D), "
         f"every row of its truth table clocked through at {' and '.join(CHECK_CORNERS)}, and a "
         "Liberty per corner written and read back by OpenSTA. The cases are the personalities "
         "tests/cases/char_*.pla in all four (driver, TMR) combinations and "
         f"{RANDOM} random shapes (seed {SEED}; 1-{MAX_IN} inputs, 1-{MAX_OUT} outputs, 1-"
         f"{M.MAX_TERMS} terms). An output that never switches has no timing arc, and its "
         "reason is in the macro's report and Liberty.", "",
         "| quantity | value |", "|---|---|",
         f"| cases tried | {res['tried']} |",
         f"| passed | {res['passed']} |",
         f"| fraction passed | {res['pass_fraction']} |",
         f"| kinds held | {', '.join(res['kinds_held'])} |",
         f"| wall time | {res['seconds'] / 60:.1f} min, {res['jobs']} cases at once |", ""]
    fails = [(n, r) for n, r in res["cases"].items() if not r["pass"]]
    L += ["Failures, each with its reason:" if fails else "Failures: none.", ""]
    for n, r in fails:
        L.append(f"- {n} ({r.get('source')}): {'; '.join(r['reasons'])}"
                 + (f" (listed miss: {r['miss']})" if r.get("miss") else ""))
    L += ["", "| case | personality | in | out | terms | driver | TMR | kinds | outputs without arc | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for n, r in res["cases"].items():
        L.append(f"| {n} | {r.get('source', '-')} | {r.get('inputs', '-')} | {r.get('outputs', '-')} | "
                 f"{r.get('terms', '-')} | {r['variant']} | {'yes' if r['tmr'] else 'no'} | "
                 f"{', '.join(r.get('kinds', [])) or '-'} | {r.get('fixed', '-')} | "
                 f"{'pass' if r['pass'] else 'FAIL'} |")
    REPORT_MD.write_text("\n".join(L) + "\n")


def main(argv: list[str]) -> int:
    if argv[:1] == ["ci"]:
        cases = ci()
    elif not argv:
        cases = full()
    else:
        raise SystemExit("usage: python -m zapla.pla.char_sweep [ci]")
    OUT.mkdir(parents=True, exist_ok=True)
    RESULTS.unlink(missing_ok=True)
    res = run(cases)
    RESULTS.write_text(json.dumps(res, indent=1) + "\n")
    if not argv:
        write_reports(res)
    print(f"  char-sweep: {res['passed']} of {res['tried']} cases passed "
          f"({len(res['misses'])} listed misses, {res['seconds']:.0f} s)", flush=True)
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
