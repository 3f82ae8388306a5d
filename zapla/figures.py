"""Every target figure zapla states, declared once, and where its measured value comes from.

    python -m zapla.figures             # make figures: reports/figures.md (met and not met)
    python -m zapla.figures --not-met   # print the not-met table only (.ci/run, pass or fail)

A figure names a results JSON that a flow step writes and a dotted key in it. Steps that run in
`make test` write under build/ (so CI measures them afresh on every run); steps that cost too
much for CI or time the machine (`make seu`, `make macro-power`, `make bench`, a 2-core run of
.ci/run) write small JSON records under reports/, committed. Met or not met is decided here from
the value and the target, never declared. A source file or key that is missing or not a number
is an error naming the figure and the file: no figure is ever given a default or dropped.
"""
import json
import math
import operator
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "figures.md"
OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt}


@dataclass(frozen=True)
class Figure:
    key: str        # short name, unique
    what: str       # what is measured, in words
    op: str         # the value must be `op` the target
    target: float
    unit: str
    source: str     # JSON file, relative to the checkout
    path: str       # dotted key in it
    origin: str     # the issue or report that set the target
    made_by: str    # the make target that measures it


# make test writes these sources afresh; make (the main job) writes the committed ones in reports/
FIGURES = (
    Figure("macro_area_6x6x38", "6/6/38 TMR macro area / the same function on the kit's cells",
           "<=", 0.70, "x", "build/macros/results.json", "ess6x6_38.kit_ratio",
           "issue 7 (aim); issues 15, 16", "make macros"),
    Figure("macro_area_4x4x12", "4/4/12 TMR macro area / the same function on the kit's cells",
           "<=", 0.70, "x", "build/macros/results.json", "ess4x4_12.kit_ratio",
           "issue 7 (aim); issues 15, 16", "make macros"),
    Figure("tmrdff_area", "zapla_tmrdff area (voter and SET filter in)",
           "<=", 160.0, "um2", "build/results/cells.json", "zapla_tmrdff.area_um2",
           "issue 6", "make cells"),
    Figure("inv_1_delay_vs_kit", "zapla_inv_1 delay / sg13g2_inv_1 on the same bench, kit table "
           "point, typ (the slower of rise and fall)",
           "<=", 1.00, "x", "build/results/kit_bench.json", "zapla_inv_1.delay_ratio",
           "issue 3", "make char kitref report"),
    Figure("buf_1_delay_vs_kit", "zapla_buf_1 delay / sg13g2_buf_1 on the same bench, kit table "
           "point, typ (the slower of rise and fall)",
           "<=", 1.00, "x", "build/results/kit_bench.json", "zapla_buf_1.delay_ratio",
           "issue 3", "make char kitref report"),
    Figure("and_crosspoint", "AND-plane crosspoint (one input, both lines, by one product term)",
           "<=", 1.0, "um2", "build/results/tiles.json", "and_crosspoint_um2",
           "issue 5", "make testarray"),
    Figure("condeval_delay_cost", "conditional evaluation delay over Blair-style, extracted "
           "critical path, tt", "<=", 10.0, "%", "build/array/results.json",
           "delay_cost_pct.typ_1p20V_25C", "issue 5", "make array"),
    Figure("condeval_power_50mhz", "6/6/38 macro active power against Blair-style, 50 MHz, tt",
           "<=", -80.0, "%", "reports/pla_power.json", "ess6x6_38.change_pct.50",
           "issue 7", "make macro-power"),
    Figure("generation_6x6x38", "personality -> GDS, LEF, Verilog for 6/6/38 with TMR (wall, "
           "one process)", "<", 10.0, "s", "reports/bench.json", "generation_6x6x38_s",
           "issue 7", "make bench"),
    Figure("minimise_10x4", "minimiser on a 10-input 4-output function (the slower of cmp5 and "
           "rand10x4s1, CPU)", "<", 1.0, "s", "reports/bench.json", "minimise_10x4_s",
           "issue 4", "make bench"),
    Figure("ci_2cores", "clean-clone `bash .ci/run` on 2 cores", "<=", 60.0, "min",
           "reports/ci_time_2cores.json", "wall_min", "the brief; issue 14",
           ".ci/run under taskset -c 0,1"),
    Figure("block_2cores", "`make block` on 2 cores", "<=", 5.0, "min", "reports/bench.json",
           "block_2cores_min", "issue 8", "make bench"),
    Figure("block_utilisation", "block row utilisation (row cells, taps in, fillers out)",
           ">=", 0.50, "fraction", "build/block/summary.json", "utilisation",
           "issue 8", "make block"),
    Figure("dff_qcrit_ss", "zapla_dff worst critical charge at ss (extracted)",
           ">=", 13.0, "fC", "reports/seu.json", "worst_fc.zapla_dff.slow_1p08V_125C",
           "issue 6", "make seu"),
    Figure("setf_width_ss", "zapla_setf filter width at ss (the narrower polarity)",
           ">=", 500.0, "ps", "reports/setf.json", "filter_width_ps.slow_1p08V_125C",
           "issue 6", "make seu"),
    Figure("tmr_copy_spacing", "zapla_tmrdff Activ gap between neighbouring flop copies (the "
           "smaller side)", ">=", 5.0, "um", "build/results/cells.json",
           "zapla_tmrdff.copy_gap_min_um", "issue 6", "make cells"),
)
BY_KEY = {f.key: f for f in FIGURES}


class FigureError(RuntimeError):
    """A declared figure whose source is missing or unparsable; the message names both."""


def measure(fig: Figure, root: Path = ROOT) -> float:
    """The measured value of `fig` from its source under `root`."""
    src = root / fig.source
    if not src.is_file():
        raise FigureError(f"{fig.key}: {fig.source} is missing (run {fig.made_by})")
    try:
        node = json.loads(src.read_text())
    except ValueError as e:
        raise FigureError(f"{fig.key}: {fig.source} is not JSON ({e})") from None
    for part in fig.path.split("."):
        if not isinstance(node, dict) or part not in node:
            raise FigureError(f"{fig.key}: {fig.source} has no key {fig.path!r} (at {part!r})")
        node = node[part]
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise FigureError(f"{fig.key}: {fig.source} key {fig.path!r} is {node!r}, not a number")
    return float(node)


def is_met(fig: Figure, value: float) -> bool:
    return OPS[fig.op](value, fig.target)


def fmt(v: float) -> str:
    """Five significant digits (a ratio of 1.0003 must not read as its target 1): what the table
    shows and what the honesty test compares."""
    return f"{v:.5g}"


def measure_all(root: Path = ROOT, figures=FIGURES) -> tuple[dict, list[str]]:
    """({key: value}, [errors]) for every figure; a figure in errors has no value."""
    values, errors = {}, []
    for f in figures:
        try:
            values[f.key] = measure(f, root)
        except FigureError as e:
            errors.append(str(e))
    return values, errors


def split(values: dict, figures=FIGURES) -> tuple[list, list]:
    """(met, not met) as lists of figures; one without a value is not met."""
    met = [f for f in figures if f.key in values and is_met(f, values[f.key])]
    return met, [f for f in figures if f not in met]


def _row(f: Figure, values: dict) -> str:
    v = fmt(values[f.key]) if f.key in values else "no value"
    return (f"| {f.key} | {f.what} | {v} | {f.op} {fmt(f.target)} | {f.unit} | {f.origin} | "
            f"{f.made_by}: `{f.source}` {f.path} |")


HEAD = ["| figure | what | measured | target | unit | set by | measured by (source, key) |",
        "|---|---|---|---|---|---|---|"]


def not_met_table(values: dict, figures=FIGURES) -> list[str]:
    _, miss = split(values, figures)
    return [f"## Not met ({len(miss)})", "", *HEAD, *(_row(f, values) for f in miss)]


def report(values: dict, figures=FIGURES) -> str:
    met, _ = split(values, figures)
    return "\n".join([
        "# zapla figures", "",
        "Written by `make figures` (zapla.figures) from the latest measured values; every target "
        "is declared once in zapla/figures.py. Sources under build/ are measured by `make test` "
        "on every CI run; those under reports/ by `make` (the main job) or a 2-core clean-clone "
        "`.ci/run`, and committed. CI prints the not-met table at the end of every run. No release "
        "is tagged while it has a row.", "",
        *not_met_table(values, figures), "",
        f"## Met ({len(met)})", "", *HEAD, *(_row(f, values) for f in met), ""])


def read_report(text: str) -> dict:
    """{key: (table, measured string)} from a figures.md, table 'met' or 'not met'."""
    out, table = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            table = "not met" if line.startswith("## Not met") else "met"
        elif line.startswith("| ") and table and not line.startswith(("| figure ", "|---")):
            cols = [c.strip() for c in line.strip("|").split("|")]
            out[cols[0]] = (table, cols[2])
    return out


def audit(committed: dict, values: dict, errors: list[str], figures=FIGURES) -> list[str]:
    """What makes the committed list dishonest or a met figure regress (empty: none).

    committed: read_report() of the committed reports/figures.md; values: just measured."""
    bad = list(errors)
    for f in figures:
        if f.key not in committed:
            bad.append(f"{f.key}: declared but not in reports/figures.md (run make figures)")
            continue
        if f.key not in values:
            continue
        table, shown = committed[f.key]
        now_met = is_met(f, values[f.key])
        if table == "met" and not now_met:
            bad.append(f"{f.key}: REGRESSED: was met, now {fmt(values[f.key])} {f.unit} against "
                       f"{f.op} {fmt(f.target)}")
        elif table == "not met" and (now_met or shown != fmt(values[f.key])):
            bad.append(f"{f.key}: the list says {shown} {f.unit} (not met), just measured "
                       f"{fmt(values[f.key])}: run make figures and commit reports/figures.md")
    bad += [f"{k}: in reports/figures.md but not declared" for k in committed if k not in BY_KEY]
    return bad


def main(argv, root: Path = ROOT, figures=FIGURES, out: Path = REPORT) -> int:
    values, errors = measure_all(root, figures)
    for e in errors:
        print(f"figures: ERROR {e}", file=sys.stderr)
    if argv[:1] == ["--not-met"]:
        print("\n".join(not_met_table(values, figures)))
        return 1 if errors else 0
    if argv:
        print(__doc__)
        return 2
    if errors:          # nothing written half: the committed list stays as it was
        print(f"figures: {len(errors)} figure(s) without a measured value; {out.name} not written",
              file=sys.stderr)
        return 1
    out.write_text(report(values, figures))
    met, miss = split(values, figures)
    print(f"wrote {out}: {len(met)} met, {len(miss)} not met")
    print("\n".join(not_met_table(values, figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
