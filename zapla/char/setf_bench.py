"""Filter width of zapla_setf on its extracted netlist, at typ and slow.

    python -m zapla.char.setf_bench      # reports/setf.md (the "SET filter width" section of seu.md)

A pulse of width w (50 %-50 % of A, edges EDGE_PS each) leaves A at its rail, goes to the other
rail and returns. The pulse is *filtered* when Y stays within FILTER_BAND (10 % of VDD) of its
starting rail for the whole run, and *passed* when Y reaches within FILTER_BAND of the other rail
(so Y follows A). For each corner and polarity (positive: A low-high-low; negative: A high-low-high)
bisection finds, to RESOLUTION_PS, the widest pulse that is filtered; a pulse 1.5 times that width
must pass. The netlist is build/pex/zapla_setf.pex.spice (`make pex`), instanced in the port order
of its .SUBCKT line.
"""
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zapla.char import spice
from zapla.char.spice import CORNERS, CharError
from zapla.checks.kit import workers

ROOT = Path(__file__).resolve().parents[2]
CELL = "zapla_setf"
NETLIST = ROOT / "build" / "pex" / f"{CELL}.pex.spice"
WORK = ROOT / "build" / "setf"
REPORT = ROOT / "reports" / "setf.md"
RECORD = ROOT / "reports" / "setf.json"    # committed: the figures list reads the width at ss
HEADING = "## SET filter width (zapla_setf)"

BENCH_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
POLARITIES = ("positive", "negative")
EDGE_PS = 20.0          # input rise and fall time (0-100 %)
RESOLUTION_PS = 5.0     # bisection stops when the bracket is this narrow
FILTER_BAND = 0.10      # fraction of VDD: filtered = Y within this of its starting rail
PASS_FACTOR = 1.5       # a pulse this many times the filter width must pass
LOAD_FF = 10.0          # on Y (as the functional check)
T_START_PS = 500.0      # the pulse's leading edge starts here
SETTLE_PS = 4000.0      # simulated after the trailing edge
MAX_PS = 20000.0        # the search gives up above this width


class SetfError(ValueError):
    """A request outside physical sense (a bad width, corner, polarity or resolution)."""


@dataclass(frozen=True)
class Run:
    width_ps: float
    y_min: float
    y_max: float
    y_end: float
    vdd: float
    positive: bool

    @property
    def filtered(self) -> bool:
        band = FILTER_BAND * self.vdd
        return self.y_max < band if self.positive else self.y_min > self.vdd - band

    @property
    def returned(self) -> bool:
        """Y is back at its starting rail at the end (Y = A again)."""
        band = FILTER_BAND * self.vdd
        return self.y_end < band if self.positive else self.y_end > self.vdd - band

    @property
    def passed(self) -> bool:
        band = FILTER_BAND * self.vdd
        return self.y_max > self.vdd - band if self.positive else self.y_min < band


def _number(what: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SetfError(f"{what} must be a finite number, got {v!r}")
    return float(v)


def check_request(corner: str, polarity: str, width_ps=None, resolution_ps=None) -> None:
    if corner not in CORNERS:
        raise SetfError(f"unknown corner {corner!r}: one of {', '.join(CORNERS)}")
    if polarity not in POLARITIES:
        raise SetfError(f"unknown polarity {polarity!r}: positive (A low-high-low) or negative")
    if width_ps is not None:
        w = _number("pulse width", width_ps)
        if w < EDGE_PS:
            raise SetfError(f"pulse width {w} ps is below the input edge time {EDGE_PS} ps "
                            f"(a negative or zero width is no pulse)")
        if w > MAX_PS:
            raise SetfError(f"pulse width {w} ps is above the bench's {MAX_PS} ps")
    if resolution_ps is not None:
        r = _number("resolution", resolution_ps)
        if r <= 0:
            raise SetfError(f"resolution {r} ps must be positive")
        if r > 1000:
            raise SetfError(f"resolution {r} ps is coarser than any filter it could measure")


def _netlist(netlist: Path | None) -> Path:
    net = Path(netlist) if netlist else NETLIST
    if not net.exists():
        raise CharError(f"{CELL}: no extracted netlist {net}: run `python -m zapla.char.run pex`")
    return net


def pulse(corner: str, polarity: str, width_ps: float, netlist: Path | None = None,
          workdir: Path | None = None) -> Run:
    """One pulse of `width_ps` on A; Y's extremes over the whole run."""
    check_request(corner, polarity, width_ps)
    net = _netlist(netlist)
    c = CORNERS[corner]
    v = c.vdd
    pos = polarity == "positive"
    lo, hi = (0.0, v) if pos else (v, 0.0)
    t0 = T_START_PS
    t1 = t0 + EDGE_PS
    t2 = t0 + width_ps            # 50 % to 50 %: the trailing edge starts width after the leading
    t3 = t2 + EDGE_PS
    tstop = t3 + SETTLE_PS
    what = f"{CELL} {corner} {polarity} pulse {width_ps:g} ps"
    deck = "\n".join([
        f"* {what}", spice.header(c, net), f"VDD vdd 0 {v}", "VSS vss 0 0",
        f"VA a 0 PWL(0 {lo} {t0}p {lo} {t1}p {hi} {t2}p {hi} {t3}p {lo})",
        spice.instance(net, CELL, {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}).rstrip(),
        f"CY y 0 {LOAD_FF}f",
        ".control", "set noaskquit", f"tran 1p {tstop}p",
        "echo POINT 0", "meas tran ymin min v(y)", "meas tran ymax max v(y)",
        f"meas tran yend find v(y) at={tstop - 1}p",
        "quit", ".endc", ".end"]) + "\n"
    tag = f"{polarity}_{width_ps:.1f}".replace(".", "p")
    wd = workdir or WORK / corner
    m = spice.blocks(spice.run(deck, wd, tag, what))
    spice.require(m[0] if m else {}, ("ymin", "ymax", "yend"), what)
    r = Run(width_ps, m[0]["ymin"], m[0]["ymax"], m[0]["yend"], v, pos)
    if not r.returned:
        raise CharError(f"{what}: Y ends at {r.y_end:.3f} V, not back at A's level")
    return r


@dataclass(frozen=True)
class Width:
    corner: str
    polarity: str
    filtered_ps: float       # widest pulse filtered (bisection's lower bracket)
    passed_ps: float         # narrowest pulse seen to reach Y (upper bracket)
    check_ps: float          # PASS_FACTOR x filtered_ps
    check_passes: bool
    runs: int


def filter_width(corner: str, polarity: str, resolution_ps: float = RESOLUTION_PS,
                 netlist: Path | None = None) -> Width:
    """Bisection for the widest pulse that does not reach Y, then the PASS_FACTOR check."""
    check_request(corner, polarity, resolution_ps=resolution_ps)
    net = _netlist(netlist)
    runs = 0

    def sim(w):
        nonlocal runs
        runs += 1
        return pulse(corner, polarity, round(w, 1), net)

    lo = EDGE_PS
    r = sim(lo)
    if not r.filtered:
        raise CharError(f"{CELL} {corner} {polarity}: even a {lo:g} ps pulse reaches Y "
                        f"(Y {r.y_min:.3f}..{r.y_max:.3f} V): no filtering")
    hi = 500.0
    while True:
        r = sim(hi)
        if not r.filtered:
            break
        lo, hi = hi, hi * 2
        if hi > MAX_PS:
            raise CharError(f"{CELL} {corner} {polarity}: a {lo:g} ps pulse is still filtered")
    while hi - lo > resolution_ps:
        mid = (lo + hi) / 2
        if sim(mid).filtered:
            lo = mid
        else:
            hi = mid
    check = round(PASS_FACTOR * lo, 1)
    ok = sim(check).passed
    return Width(corner, polarity, round(lo, 1), round(hi, 1), check, ok, runs)


def measure(corners=BENCH_CORNERS, netlist: Path | None = None) -> list[Width]:
    jobs = [(c, p) for c in corners for p in POLARITIES]
    for c, p in jobs:
        check_request(c, p)
    net = _netlist(netlist)
    with ThreadPoolExecutor(workers()) as ex:
        return list(ex.map(lambda j: filter_width(j[0], j[1], netlist=net), jobs))


def section(results: list[Width]) -> list[str]:
    """The markdown lines of the seu.md section (heading included)."""
    from zapla.cells.harden import SETF_LD, SETF_LK
    lines = [HEADING, "",
             f"`zapla_setf` as shipped (delay inverters L {SETF_LD} um, keeper L {SETF_LK} um), "
             f"extracted (klayout-pex 2.5D RC), {LOAD_FF:g} fF on Y. A pulse of width w (50 %-50 %, "
             f"{EDGE_PS:g} ps edges) is *filtered* when Y stays within {FILTER_BAND:.0%} of VDD of "
             f"its rail; bisection to {RESOLUTION_PS:g} ps gives the widest filtered pulse, and a pulse "
             f"{PASS_FACTOR:g} x that wide must reach the other rail (within {FILTER_BAND:.0%}). "
             "Positive: A low-high-low; negative: A high-low-high. Written by "
             "`python -m zapla.char.setf_bench`.", "",
             "| corner | polarity | widest filtered pulse ps | narrowest passing ps | "
             f"{PASS_FACTOR:g} x passes |",
             "|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r.corner} | {r.polarity} | {r.filtered_ps:.1f} | {r.passed_ps:.1f} | "
                     f"{'yes' if r.check_passes else 'NO'} ({r.check_ps:.1f} ps) |")
    by_corner = {}
    for r in results:
        by_corner.setdefault(r.corner, []).append(r.filtered_ps)
    lines += ["", "Filter width (the narrower polarity): " + "; ".join(
        f"{c} {min(v):.0f} ps" for c, v in by_corner.items()) + ".", ""]
    return lines


def main(argv) -> int:
    try:
        res = measure()
    except (CharError, SetfError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    lines = section(res)
    REPORT.parent.mkdir(exist_ok=True)
    tmp = REPORT.with_suffix(".part")
    tmp.write_text("\n".join(lines))
    tmp.replace(REPORT)
    widths = {}
    for r in res:
        widths.setdefault(r.corner, {})[r.polarity] = r.filtered_ps
    rec = {"widest_filtered_ps": widths, "check_passes": all(r.check_passes for r in res),
           "filter_width_ps": {c: min(v.values()) for c, v in widths.items()}}
    RECORD.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    print("\n".join(lines))
    bad = [r for r in res if not r.check_passes]
    for r in bad:
        print(f"FAIL {r.corner} {r.polarity}: a {r.check_ps} ps pulse does not pass", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
