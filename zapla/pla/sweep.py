"""The shape sweep of specification 7.2: every shape the stated limits allow, built by `zapla build`.

    python -m zapla.pla.sweep         # make sweep (in make): every shape, kit DRC and LVS on each
    python -m zapla.pla.sweep ci      # make test: the fixed subset, six of them signed off

A shape is (inputs, outputs, product terms after minimisation, literals sparse or dense, driver
variant, TMR or not). Its personality is drawn with a fixed seed so that the minimised cover has
exactly that many product terms (see personality_text), then `zapla build` is run on it. Every
shape must build; a refusal counts as built only if it names a limit the README states, and no
shape inside the limits may be refused (it would be a bug: specification 7.2).

Results: build/sweep/results.json (the CI subset, or the full sweep's copy), and for the full
sweep reports/sweep.md and reports/sweep.json (the figure shapes_built reads built_fraction).
"""
import json
import math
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

from zapla.library import BUILD, ROOT
from zapla.pla import macro as M

OUT = BUILD / "sweep"
RESULTS = OUT / "results.json"
REPORT_MD = ROOT / "reports" / "sweep.md"
REPORT_JSON = ROOT / "reports" / "sweep.json"
SEED = 24                      # one seed for the whole sweep: the same shapes on every run
VARIANTS = ("condeval", "blair")
DENSITIES = ("sparse", "dense")
SPARSE_EXTRA = 0.15            # sparse: chance of a literal beyond those that keep terms apart


@dataclass(frozen=True)
class Shape:
    n_in: int
    n_out: int
    n_terms: int
    density: str               # "sparse" or "dense"
    variant: str               # "condeval" or "blair"
    tmr: bool

    @property
    def name(self) -> str:
        return (f"s{self.n_in}x{self.n_out}x{self.n_terms}_{self.density[0]}"
                f"{self.variant[0]}{'t' if self.tmr else 'n'}")

    def describe(self) -> str:
        return (f"{self.n_in} inputs, {self.n_out} outputs, {self.n_terms} terms, {self.density}, "
                f"{self.variant}, {'TMR' if self.tmr else 'no TMR'}")


def max_terms(n_in: int, n_out: int, limits: bool = True) -> int:
    """The most product terms personality_text can give a shape: distinct minterms, those of one
    output pairwise at least two inputs apart (one parity class, 2^(n_in-1) of them); with
    `limits`, no more than the stated limit. It is also the most any personality of the shape
    can have after minimisation, so the sweep leaves no shape out: one output needs at most
    2^(n_in-1) terms (parity is the worst case), several at most 2^n_in (their minterms, each
    shared by every output it is on for, cover them all)."""
    most = 2 ** (n_in - 1) * min(n_out, 2)
    return min(M.MAX_TERMS, most) if limits else most


def personality_text(s: Shape, seed: int, limits: bool = True) -> str:
    """A Berkeley PLA whose exact minimised cover has s.n_terms product terms.

    The terms are distinct cubes; the terms of one output differ pairwise in at least two
    specified inputs (codewords of one parity on the 'key' inputs), so no term of an output can
    grow without taking in a minterm that is off for it, no implicant spans two terms, and each
    term is the only prime covering its own minterms: the minimiser's cover is the terms
    themselves. Dense: every input specified. Sparse: only the key inputs (as few as the term
    count needs) and, by chance, a few more."""
    if not 1 <= s.n_terms <= max_terms(s.n_in, s.n_out, limits):
        raise ValueError(f"{s.describe()}: no personality of this shape (at most "
                         f"{max_terms(s.n_in, s.n_out, limits)} terms)")
    rng = random.Random(f"{seed}:{s.name}")
    # parity classes: terms alternate between even-parity codewords (owned by the even-numbered
    # outputs) and odd ones (the odd-numbered outputs) when one class has too few codewords
    classes = 1 if s.n_out == 1 or s.n_terms <= 2 ** (s.n_in - 1) else 2
    outs_of = [list(range(c, s.n_out, classes)) for c in range(classes)]
    owner = [outs_of[t % classes][t // classes % len(outs_of[t % classes])]
             for t in range(s.n_terms)]                        # each term's own output
    per_class = [sum(1 for t in range(s.n_terms) if t % classes == c) for c in range(classes)]
    need = max(per_class)
    k = s.n_in if s.density == "dense" else min(s.n_in, max(1, math.ceil(math.log2(need)) + 1))
    key = sorted(rng.sample(range(s.n_in), k))
    words = []
    for c in range(classes):
        pool = [w for w in range(2 ** k) if bin(w).count("1") % 2 == c]
        words.append(rng.sample(pool, per_class[c]))
    rows = []
    for t, o in enumerate(owner):
        w = words[t % classes].pop()
        bits = ["-"] * s.n_in
        for b, i in enumerate(key):
            bits[i] = "1" if w >> b & 1 else "0"
        for i in range(s.n_in):
            if bits[i] == "-" and rng.random() < SPARSE_EXTRA:
                bits[i] = rng.choice("01")
        outs = ["0"] * s.n_out
        outs[o] = "1"
        rows.append(["".join(bits), outs])
    # outputs with no term of their own (fewer terms than outputs) share one: still prime
    for o in sorted(set(range(s.n_out)) - set(owner)):
        rows[rng.randrange(s.n_terms)][1][o] = "1"
    body = "".join(f"{i} {''.join(out)}\n" for i, out in rows)
    return (f"# shape sweep: {s.describe()}, seed {seed}\n"
            f".i {s.n_in}\n.o {s.n_out}\n.p {s.n_terms}\n{body}.e\n")


# --- the shapes ------------------------------------------------------------------------------------
COMBOS = [(d, v, t) for d in DENSITIES for v in VARIANTS for t in (True, False)]
LIMIT_IN, LIMIT_TERMS, LIMIT_OUT_TMR, LIMIT_OUT = M.MAX_IN, M.MAX_TERMS, M.MAX_OUT_TMR, M.MAX_OUT
SWEEP_OUT = range(1, max(LIMIT_OUT_TMR, LIMIT_OUT) + 1)    # outputs 1-9, with and without TMR


def corners() -> list[Shape]:
    """Every corner of the limits (1 and 16 inputs, 1 and 9 outputs, 1 and the most terms the
    shape can have: 38 at 16 inputs), and the narrowest shape that holds 38 terms with 9 outputs,
    each in all eight (literals, variant, TMR) combinations."""
    top = LIMIT_OUT_TMR
    geo = {(i, o, n) for i in (1, LIMIT_IN) for o in (1, top) for n in (1, max_terms(i, o))}
    geo.add((min(i for i in range(1, LIMIT_IN + 1) if max_terms(i, top) == LIMIT_TERMS), top,
             LIMIT_TERMS))
    return [Shape(i, o, n, *c) for i, o, n in sorted(geo) for c in COMBOS]


def outside() -> list[Shape]:
    """One shape just past each stated limit (everything else inside): each must be refused,
    naming that limit, before anything is drawn."""
    return [Shape(LIMIT_IN + 1, 1, 1, "sparse", "condeval", True),
            Shape(1, LIMIT_OUT_TMR + 1, 1, "sparse", "condeval", True),
            Shape(1, LIMIT_OUT + 1, 1, "sparse", "blair", False),
            Shape(7, 2, LIMIT_TERMS + 1, "dense", "condeval", True)]


def full() -> list[Shape]:
    """Every (inputs, outputs) pair inside the limits, each at its most terms and at a term
    count drawn below that, in (literals, variant, TMR) combinations drawn in turn from a
    shuffled list, so each combination is tried about equally; then the corners."""
    rng = random.Random(SEED)
    shapes, decks = [], {}
    for n_in in range(1, LIMIT_IN + 1):
        for n_out in SWEEP_OUT:
            mx = max_terms(n_in, n_out)
            # the other count from a shuffled deck of 1..mx-1 per mx: every count is drawn
            deck = decks.setdefault(mx, [])
            if not deck:
                deck += rng.sample(range(1, mx), mx - 1) if mx > 1 else [1]
            combos = rng.sample(COMBOS, len(COMBOS))
            for n, c in zip(sorted({mx, deck.pop()}), combos):
                shapes.append(Shape(n_in, n_out, n, *c))
    seen = set(shapes)
    return shapes + [s for s in corners() if s not in seen]


# the CI subset's sign-offs: the largest shapes, the narrowest with nine flops, the smallest
SIGNOFF_CI = ("s16x9x38_sct", "s16x9x38_dbt", "s1x9x2_sct", "s1x9x2_dbt", "s6x9x38_scn",
              "s1x1x1_sbn")


def ci() -> tuple[list[Shape], set[str]]:
    shapes = corners() + outside()
    names = {s.name for s in shapes}
    missing = set(SIGNOFF_CI) - names
    if missing:
        raise SystemExit(f"sweep: sign-off shapes {sorted(missing)} are not in the CI subset")
    return shapes, set(SIGNOFF_CI)


# --- one shape through zapla build -------------------------------------------------------------------
def stated_limit(s: Shape) -> str | None:
    """The README's limit a shape is past, or None if it is inside them all."""
    if s.n_in > LIMIT_IN:
        return f"at most {LIMIT_IN} inputs"
    if s.tmr and s.n_out > LIMIT_OUT_TMR:
        return f"at most {LIMIT_OUT_TMR} outputs with TMR"
    if s.n_out > LIMIT_OUT:
        return f"at most {LIMIT_OUT} outputs"
    if s.n_terms > LIMIT_TERMS:
        return f"at most {LIMIT_TERMS} product terms"
    return None


# the words of zapla build's refusal for each limit (zapla.pla.macro.plan)
REFUSAL = {f"at most {LIMIT_IN} inputs": re.compile(rf"\d+ inputs, at most {LIMIT_IN}\b"),
           f"at most {LIMIT_OUT_TMR} outputs with TMR":
               re.compile(rf"\d+ outputs with TMR, at most {LIMIT_OUT_TMR}\b"),
           f"at most {LIMIT_OUT} outputs": re.compile(rf"\d+ outputs, at most {LIMIT_OUT}\b"),
           f"at most {LIMIT_TERMS} product terms":
               re.compile(rf"\d+ product terms after minimisation, at most {LIMIT_TERMS}\b")}


def _report_value(text: str, quantity: str) -> str | None:
    m = re.search(rf"^\| {re.escape(quantity)} \| (.+?) \|$", text, re.M)
    return m.group(1) if m else None


def _row(s: Shape, sign: bool) -> dict:
    """A shape's row of the results before any verdict."""
    return {"shape": s.describe(), "n_in": s.n_in, "n_out": s.n_out, "n_terms": s.n_terms,
            "density": s.density, "variant": s.variant, "tmr": s.tmr, "limit": stated_limit(s),
            "signoff": sign}


def run_shape(s: Shape, sign: bool, root: Path = OUT) -> dict:
    """Write the shape's personality, run `zapla build` on it (with --signoff when `sign`) and
    read its verdicts from what it wrote: the exit code, the refusal on stderr, report.md."""
    d = root / s.name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    pla = d / f"{s.name}.pla"
    pla.write_text(personality_text(s, SEED, limits=False))
    out = d / "macro"
    # paths from the checkout, as a user would give them (and as the reports then show them)
    cmd = [sys.executable, "-m", "zapla.pla.cli", "build", os.path.relpath(pla, ROOT), "--out",
           os.path.relpath(out, ROOT),
           "--name", f"zapla_{s.name}", "--variant", s.variant,
           *(["--no-tmr"] if not s.tmr else []), *(["--signoff"] if sign else [])]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT,
                       env={**os.environ, "PYTHONPATH": str(ROOT)})
    r = {**_row(s, sign), "exit": p.returncode, "seconds": round(time.time() - t0, 1)}
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    if p.returncode == 2:
        r["built"], r["refusal"] = False, lines[-1] if lines else ""
    else:
        rep = (out / "report.md").read_text() if (out / "report.md").exists() else ""
        area = _report_value(rep, "area")
        terms = re.search(r"(\d+) product terms after minimisation", rep)
        r["built"] = p.returncode in (0, 1) and area is not None
        r["area_um2"] = float(area.split()[0]) if area else None
        r["terms_built"] = int(terms.group(1)) if terms else None
        if sign:
            r["drc"], r["lvs"] = _report_value(rep, "kit DRC (`--no_density`)"), _report_value(rep, "kit LVS (deep)")
        if p.returncode not in (0, 1):
            r["error"] = lines[-1] if lines else f"exit {p.returncode}"
    r["pass"] = verdict(r)
    return r


def verdict(r: dict) -> bool:
    """Inside the limits: built with the shape's term count (and, when signed off, DRC 0 items
    and LVS match). Past one: refused, naming that limit."""
    if r["limit"]:
        return not r["built"] and bool(REFUSAL[r["limit"]].search(r.get("refusal", "")))
    if not r["built"] or r["exit"] != 0 or r.get("terms_built") != r["n_terms"]:
        return False
    return not r["signoff"] or (r["drc"] == "0 items" and r["lvs"] == "match")


def jobs() -> int:
    """Shapes built at once: one per CPU this process may use. Each is a chain of runs of its own
    (zapla build, then the kit's DRC, whose two decks run side by side, then LVS), none of which
    takes more than two threads."""
    return len(os.sched_getaffinity(0))


def run(shapes: list[Shape], sign: set[str], keep: bool, root: Path = OUT) -> dict:
    """Every shape through zapla build, jobs() at a time. A passing shape's layout and sign-off
    runs are removed unless `keep`; a failing one's stay."""
    t0 = time.time()
    res = {}
    with ThreadPoolExecutor(jobs()) as ex:
        futs = {ex.submit(run_shape, s, s.name in sign, root): s for s in shapes}
        for f in as_completed(futs):
            s = futs[f]
            try:
                r = f.result()
            except Exception as e:                     # a fault of the sweep itself: shown, kept
                r = {**_row(s, s.name in sign), "built": False, "error": repr(e), "pass": False}
            res[s.name] = r
            made = root / s.name / "macro"             # a refused shape has none
            if r["pass"] and not keep and made.is_dir():
                for x in made.iterdir():
                    if x.name != "report.md":
                        shutil.rmtree(x) if x.is_dir() else x.unlink()
            if not r["pass"]:
                print(f"  sweep: {s.name} ({s.describe()}) FAILED: "
                      f"{r.get('refusal') or r.get('error') or (r.get('drc'), r.get('lvs'))}", flush=True)
    inside = [r for r in res.values() if not r["limit"]]
    built = [r for r in inside if r["built"]]
    signed = [r for r in inside if r["signoff"]]
    return {"pass": all(r["pass"] for r in res.values()), "seed": SEED,
            "tried": len(res), "inside": len(inside), "built": len(built),
            "built_fraction": round(len([r for r in inside if r["pass"]]) / max(len(inside), 1), 4),
            "signed_off": len(signed), "signed_off_clean": sum(r["pass"] for r in signed),
            "outside_refused": sum(r["pass"] for r in res.values() if r["limit"]),
            "outside": sum(1 for r in res.values() if r["limit"]),
            "seconds": round(time.time() - t0, 1), "jobs": jobs(),
            "shapes": {k: res[k] for k in sorted(res, key=lambda k: _order(res[k]))}}


def _order(r: dict) -> tuple:
    return r["n_in"], r["n_out"], r["n_terms"], r["density"], r["variant"], not r["tmr"]


# --- reports -----------------------------------------------------------------------------------------
def write_reports(res: dict) -> None:
    """reports/sweep.json (the summary and each shape's verdicts, which the figures list reads)
    and reports/sweep.md."""
    keep = ("n_in", "n_out", "n_terms", "density", "variant", "tmr", "built", "area_um2", "drc",
            "lvs", "limit", "refusal", "pass")
    short = {k: v for k, v in res.items() if k != "shapes"}
    short["shapes"] = {n: {k: r[k] for k in keep if k in r} for n, r in res["shapes"].items()}
    REPORT_JSON.write_text(json.dumps(short, indent=1) + "\n")
    rows = res["shapes"].values()
    L = ["# Shape sweep (specification 7.2)", "",
         "Written by `make sweep` (zapla.pla.sweep). Every (inputs, outputs) pair inside the stated "
         f"limits ({LIMIT_IN} inputs, {LIMIT_OUT_TMR} outputs, {LIMIT_TERMS} product terms after "
         "minimisation), each at its most product terms and at a count drawn below it, and every "
         "corner of the limits in all eight combinations of sparse or dense literals, "
         "conditional-evaluation or Blair-style drivers, with or without TMR; one shape past each "
         f"limit. Personalities from seed {SEED}, whose minimised covers have exactly the stated "
         "number of terms; each built by `zapla build --signoff` (kit DRC `--no_density`, kit LVS "
         "deep), the verdicts read from its exit code, stderr and report.md.", "",
         "| quantity | value |", "|---|---|",
         f"| shapes tried | {res['tried']} |",
         f"| inside the limits | {res['inside']} |",
         f"| built | {res['built']} |",
         f"| signed off | {res['signed_off']} |",
         f"| DRC 0 items and LVS match | {res['signed_off_clean']} |",
         f"| fraction built and signed off | {res['built_fraction']} |",
         f"| past a limit, refused naming it | {res['outside_refused']} of {res['outside']} |",
         f"| wall time | {res['seconds'] / 60:.1f} min, {res['jobs']} shapes at once |", ""]
    by_combo = {}
    for r in rows:
        if not r["limit"]:
            by_combo.setdefault((r["density"], r["variant"], r["tmr"]), []).append(r)
    L += ["| literals | driver | TMR | shapes | built | DRC 0 / LVS match |", "|---|---|---|---|---|---|"]
    for (d, v, t), rs in sorted(by_combo.items()):
        L.append(f"| {d} | {v} | {'yes' if t else 'no'} | {len(rs)} | {sum(r['built'] for r in rs)} | "
                 f"{sum(r['pass'] for r in rs)} |")
    L += ["", "Past the limits:", ""]
    for n, r in res["shapes"].items():
        if r["limit"]:
            L.append(f"- {n} ({r['shape']}): {'refused' if not r['built'] else 'BUILT'} "
                     f"({r['limit']}): `{r.get('refusal', '')}`")
    L += ["", "Every shape inside the limits:", "",
          "| shape | inputs | outputs | terms | literals | driver | TMR | area um2 | DRC | LVS | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, r in res["shapes"].items():
        if not r["limit"]:
            L.append(f"| {n} | {r['n_in']} | {r['n_out']} | {r['n_terms']} | {r['density']} | "
                     f"{r['variant']} | {'yes' if r['tmr'] else 'no'} | {r.get('area_um2') or '-'} | "
                     f"{r.get('drc') or '-'} | {r.get('lvs') or '-'} | {'pass' if r['pass'] else 'FAIL'} |")
    REPORT_MD.write_text("\n".join(L) + "\n")


def main(argv: list[str]) -> int:
    """make sweep: every shape, each signed off; make sweep-ci (argument `ci`): the subset."""
    if argv[:1] == ["ci"]:
        shapes, sign = ci()
    elif not argv:
        shapes = full() + outside()
        sign = {s.name for s in shapes}
    else:
        raise SystemExit("usage: python -m zapla.pla.sweep [ci]")
    OUT.mkdir(parents=True, exist_ok=True)
    RESULTS.unlink(missing_ok=True)
    res = run(shapes, sign, keep=bool(argv))
    RESULTS.write_text(json.dumps(res, indent=1) + "\n")
    if not argv:
        write_reports(res)
    print(f"  sweep: {res['built']} of {res['inside']} shapes inside the limits built, "
          f"{res['signed_off_clean']} of {res['signed_off']} signed off clean, "
          f"{res['outside_refused']} of {res['outside']} past a limit refused by it "
          f"({res['seconds']:.0f} s)", flush=True)
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
