"""Benches for edge-triggered cells (INFO kind 'seq': inputs CLK and D, output Q = IQ):
clock-to-Q tables, setup and hold constraints, leakage and a clocked functional check.

Thresholds are the combinational benches' (zapla.char.bench): delays 50 %-50 %, transitions and
slews 20 %-80 %. Constraints follow the usual characteriser's criterion: setup is the least time D
may settle before CLK's 50 % point so that Q still takes the new value with a CLK-to-Q delay at
most PUSHOUT times the delay with D long settled; hold is the least time D must stay after CLK's
50 % point so that Q keeps the old value (never crosses 50 %). Both are bisected to BISECT_NS.
A negative constraint is a real result (the window lies on the other side of the edge).
"""
from dataclasses import dataclass
from pathlib import Path

from zapla.char import spice
from zapla.char.bench import FUNC_LOAD, LOADS, SLEWS, _nodes, supplies
from zapla.char.spice import CharError, Corner

CONSTRAINT_SLEWS = (SLEWS[1], SLEWS[5])   # 2 x 2 constraint tables (CLK slew x D slew): the kit
# grid's 0.0966 and 1.263 ns; a table lookup interpolates between (and a 3 x 3 table costs 2.25 x)
PUSHOUT = 1.10
BISECT_NS = 0.01
SETTLE = 2.0               # ns after an edge before the next event
CAP_LOAD = 0.0065          # pF on Q while constraints are measured
SEARCH = (-1.0, 3.0)       # ns, D before CLK: the bracket of the setup and hold searches (a
                           # filtered D, as in zapla_tmrdff, needs its filter delay inside it)


@dataclass(frozen=True)
class Grid:
    """The table points of one edge-triggered cell: CLK->Q at slews x loads, constraints at
    constraint_slews (CLK) x constraint_slews (D)."""
    slews: tuple = SLEWS
    loads: tuple = LOADS
    constraint_slews: tuple = CONSTRAINT_SLEWS


# zapla_tmrdff's extraction has 90 devices and 3745 R and C: one CLK->Q point costs about 10 s of
# ngspice against 1.3 s for zapla_dff, so its full 7 x 7 and 2 x 2 grid would add about 100 min of
# CPU to every characterisation. It gets a 3 x 3 CLK->Q table over the middle of the kit's grid
# (the slews a clock tree gives, loads up to 0.18 pF) and constraints at one point (CLK and D slew
# 0.0966 ns), every number still from its own extracted netlist; a lookup outside interpolates
# from the edge of the table, as OpenSTA does for every cell.
GRIDS = {"zapla_tmrdff": Grid(slews=(SLEWS[1], SLEWS[3], SLEWS[5]),
                              loads=(LOADS[0], LOADS[3], LOADS[5]),
                              constraint_slews=(CONSTRAINT_SLEWS[0],))}


def grid(cell: str) -> Grid:
    return GRIDS.get(cell, Grid())


def _clock(v: float, slew: float, edges: list[float], high: float) -> str:
    """CLK as a PWL: rising at each time in `edges` (50 % point), falling `high` ns later."""
    ramp = slew / 0.6
    pts = ["0", "0"]
    for t in edges:
        pts += [f"{t - ramp / 2}n", "0", f"{t + ramp / 2}n", f"{v}",
                f"{t + high - ramp / 2}n", f"{v}", f"{t + high + ramp / 2}n", "0"]
    return f"VCLK clk 0 PWL({' '.join(pts)})"


def _data(v: float, slew: float, changes: list[tuple[float, int]], start: int = 0) -> str:
    """D as a PWL from `start` (its DC value, so a filter in front of the flop starts settled):
    at each (t, value) it ramps to value with its 50 % point at t."""
    ramp = slew / 0.6
    pts, cur = ["0", f"{v * start}"], start
    for t, val in changes:
        if val == cur:
            continue
        pts += [f"{t - ramp / 2}n", f"{v * cur}", f"{t + ramp / 2}n", f"{v * val}"]
        cur = val
    return f"VD d 0 PWL({' '.join(pts)})"


def clk_to_q(cell: str, info, corner: Corner, slew: float, netlist: Path, workdir: Path,
             loads=LOADS) -> list[dict]:
    """All loads at one CLK slew: Q rise (D = 1 captured) and fall (D = 0 captured) delays from
    CLK's 50 % rise, transitions, internal energies; CLK and D input charge per edge."""
    v = corner.vdd
    # D: 0 at the first edge (Q starts at 0), 1 at the second, 0 at the third; it changes while
    # CLK is low, half a clock before each edge, with the kit's table-point slew. Each load gets
    # its own run and windows: an edge's window must hold Q's whole swing and its settling, or the
    # energy goes wrong (at 10 ns/pF the 0.3 pF point came out negative; 25 ns/pF as the
    # combinational bench), and a short window for a small load saves simulated time.
    ds = SLEWS[3]

    def times(load):
        high = SETTLE + slew / 0.6 + 25 * load      # CLK high: Q's whole swing, then quiet
        t1 = 0.5 + slew
        return high, t1, t1 + 2 * high, t1 + 4 * high, t1 + 6 * high

    what = f"{cell} {corner.name} CLK->Q slew {slew} ns"
    pts = []
    for k, load in enumerate(loads):
        high, t1, t2, t3, tstop = times(load)
        lines = [f"* {cell} CLK->Q {corner.name} slew {slew} ns load {load} pF",
                 spice.header(corner, netlist), supplies(v), _clock(v, slew, [t1, t2, t3], high),
                 _data(v, ds, [(t2 - high / 2, 1), (t3 - high / 2, 0)]),
                 spice.instance(netlist, cell, _nodes(info, {"CLK": "clk", "D": "d", "Q": "q"})),
                 f"CL q 0 {load}p"]
        ctl = [".control", "set noaskquit", f"tran 1p {tstop}n 0 20p", f"echo POINT {k}"]
        for n, (edge, te, nth) in enumerate((("rise", t2, 2), ("fall", t3, 3))):
            lo, hi = (0.2 * v, 0.8 * v) if edge == "rise" else (0.8 * v, 0.2 * v)
            # the window ends before CLK falls: that edge's energy is the clock pin's, not Q's
            tin, tend = te - slew, te + high - slew
            td = te - high / 2      # Q's edge is counted from here: never an earlier one
            ctl += [f"meas tran d{n} trig v(clk) val={v / 2} rise={nth} targ v(q) val={v / 2} td={td}n {edge}=1",
                    f"meas tran t{n} trig v(q) val={lo} td={td}n {edge}=1 targ v(q) val={hi} td={td}n {edge}=1",
                    f"meas tran q{n} integ i(VDD) from={tin}n to={tend}n",
                    f"meas tran g{n} integ i(VSS) from={tin}n to={tend}n",
                    # the static part is sampled just before CLK moves: at the window's end a
                    # large load may still be settling (0.3 pF at the slow corner was)
                    f"meas tran sq{n} find i(VDD) at={tin}n",
                    f"meas tran sg{n} find i(VSS) at={tin}n"]
        ctl += [f"meas tran ck integ i(VCLK) from={t2 - slew}n to={t2 + high / 2}n",
                f"meas tran dc integ i(VD) from={t2 - high}n to={t2 - high / 4}n",
                "quit", ".endc", ".end"]
        text = spice.run("\n".join(lines + ctl) + "\n", workdir, f"clkq_s{slew:g}_l{load:g}", what)
        got = spice.blocks(text)
        if len(got) != 1:
            raise CharError(f"{what}: load {load} pF not simulated")
        pts += got
    rows = []
    for load, m in zip(loads, pts):
        spice.require(m, [f"{k}{n}" for k in ("d", "t", "q", "g", "sq", "sg") for n in (0, 1)]
                      + ["ck", "dc"], f"{what} load {load} pF")
        row = {}
        span = times(load)[0] * 1e-9      # the window: tend - tin
        for n, edge in ((0, "rise"), (1, "fall")):
            q_vdd = -(m[f"q{n}"] - m[f"sq{n}"] * span)
            q_vss = m[f"g{n}"] - m[f"sg{n}"] * span
            row[edge] = {"delay": m[f"d{n}"] * 1e9, "transition": m[f"t{n}"] * 1e9,
                         "energy": (q_vdd + q_vss) / 2 * v * 1e12 - load * v * v / 2}
            if m[f"d{n}"] <= 0 or m[f"t{n}"] <= 0:
                raise CharError(f"{what} load {load} pF: non-positive {edge} delay or transition")
        row["cin_clk"] = -m["ck"] / v * 1e12
        row["cin_d"] = -m["dc"] / v * 1e12
        rows.append(row)
    return rows


def _capture(cell, info, corner, netlist, workdir, clk_slew, d_slew, edge, offset, tag) -> dict:
    """One clock edge at t0 with D changing `offset` ns before it (negative: after it); D's new
    value is 1 for edge 'rise', 0 for 'fall', after a first edge that stored the old value.
    Returns {'q_end': V at the end, 'q_max'/'q_min': extremes after the edge, 'delay': ns or None}."""
    v = corner.vdd
    new = 1 if edge == "rise" else 0
    t1 = 0.5 + clk_slew
    # room before the edge for D offsets up to the search range (zapla_tmrdff's filter delays D)
    t0 = t1 + SETTLE + SEARCH[1] + 2 * clk_slew + 2 * d_slew
    high = SETTLE / 2
    tstop = t0 + SETTLE + 1.0
    lines = [f"* {cell} {edge} capture, D {offset} ns before CLK", spice.header(corner, netlist),
             supplies(v), _clock(v, clk_slew, [t1, t0], high),
             _data(v, d_slew, [(t0 - offset, new)], start=1 - new),
             spice.instance(netlist, cell, _nodes(info, {"CLK": "clk", "D": "d", "Q": "q"})),
             f"CL q 0 {CAP_LOAD}p"]
    qedge = "rise" if new else "fall"
    # 20 ps max step: the PWL corners are breakpoints, so the edges are resolved finely anyway
    ctl = [".control", "set noaskquit", f"tran 1p {tstop}n 0 20p", "echo POINT 0",
           f"meas tran dq trig v(clk) val={v / 2} rise=2 targ v(q) val={v / 2} td={(t1 + t0) / 2}n {qedge}=1",
           f"meas tran qend find v(q) at={tstop - 0.05}n",
           f"meas tran qmax max v(q) from={t0 - 0.3}n to={tstop}n",
           f"meas tran qmin min v(q) from={t0 - 0.3}n to={tstop}n",
           "quit", ".endc", ".end"]
    what = f"{cell} {corner.name} {edge} capture at {offset:.4f} ns"
    m = spice.blocks(spice.run("\n".join(lines + ctl) + "\n", workdir, tag, what))[0]
    spice.require(m, ("qend", "qmax", "qmin"), what)
    d = m.get("dq")
    return {"q_end": m["qend"], "q_max": m["qmax"], "q_min": m["qmin"],
            "delay": d * 1e9 if d is not None and d > 0 else None}


def _criterion(cell, info, corner: Corner, kind: str, edge: str, clk_slew: float, d_slew: float,
               netlist: Path, workdir: Path):
    """(run, good, lo, hi) of a constraint search: run(offset) simulates D changing `offset` ns
    before CLK, good(result) is the pass criterion, and the search brackets lo (fails) .. hi
    (passes) in offsets before CLK."""
    if kind not in ("setup", "hold") or edge not in ("rise", "fall"):
        raise CharError(f"constraint {kind!r} {edge!r}: setup/hold and rise/fall only")
    v = corner.vdd
    new = 1 if edge == "rise" else 0
    tag = lambda x: f"{kind}_{edge}_c{clk_slew:g}_d{d_slew:g}_{x:+.4f}"
    run = lambda off: _capture(cell, info, corner, netlist, workdir, clk_slew, d_slew, edge, off, tag(off))
    if kind == "setup":
        ref = run(SEARCH[1])["delay"]
        if ref is None:
            raise CharError(f"{cell} {corner.name}: Q does not take D = {new} with D long settled")
        good = lambda r: r["delay"] is not None and r["delay"] <= PUSHOUT * ref and \
            (r["q_end"] > 0.8 * v if new else r["q_end"] < 0.2 * v)
        lo, hi = SEARCH                      # D offsets before CLK: lo fails, hi passes
    else:
        # hold: D changes `th` after CLK; Q must keep the old value, never crossing 50 %
        good = lambda r: (r["q_max"] < 0.5 * v) if new else (r["q_min"] > 0.5 * v)
        # offset before CLK = -th; passing offsets are large negative (D changes late)
        lo, hi = SEARCH[1], -SEARCH[1] / 2
    return run, good, lo, hi


def constraint(cell: str, info, corner: Corner, kind: str, edge: str, clk_slew: float,
               d_slew: float, netlist: Path, workdir: Path) -> float:
    """Setup or hold (ns) for D's `edge` at one (CLK slew, D slew) point, by bisection."""
    run, good, lo, hi = _criterion(cell, info, corner, kind, edge, clk_slew, d_slew, netlist, workdir)
    if not good(run(hi)):
        raise CharError(f"{cell} {corner.name} {kind} {edge}: fails even at {hi} ns")
    if good(run(lo)):
        return lo if kind == "setup" else -lo       # the window lies beyond the search range
    while abs(hi - lo) > BISECT_NS:
        mid = (lo + hi) / 2
        if good(run(mid)):
            hi = mid
        else:
            lo = mid
    return hi if kind == "setup" else -hi


def setup_bracket(cell: str, info, corner: Corner, edge: str, clk_slew: float, d_slew: float,
                  below: float, above: float, netlist: Path, workdir: Path) -> dict:
    """Does the setup of D's `edge` lie between `below` and `above` (ns)? D settled `above` ns
    before CLK must be taken, `below` ns before must not: three runs (with the settled reference)
    instead of a bisection's dozen."""
    run, good, _, _ = _criterion(cell, info, corner, "setup", edge, clk_slew, d_slew, netlist, workdir)
    return {"below": below, "above": above, "taken_above": bool(good(run(above))),
            "taken_below": bool(good(run(below)))}


def leakage(cell: str, info, corner: Corner, netlist: Path, workdir: Path) -> list[dict]:
    """Static power (pW) with Q = 0 and Q = 1 stored, CLK low and high, D equal to Q."""
    v = corner.vdd
    out = []
    for q in (0, 1):
        for clk in (0, 1):
            # store q by an edge with D = q, then park CLK at `clk`
            park = "0" if clk == 0 else f"{v}"
            lines = [f"* {cell} leakage Q={q} CLK={clk}", spice.header(corner, netlist), supplies(v),
                     f"VCLK clk 0 PWL(0 0 1n 0 1.05n {v} 3n {v} 3.05n 0 4n 0 4.05n {park})",
                     f"VD d 0 {v * q}",
                     spice.instance(netlist, cell, _nodes(info, {"CLK": "clk", "D": "d", "Q": "q"})),
                     # the series nodes of the clocked inverters settle through leakage alone:
                     # at 8 ns the supply current is still 30 x its final value, at 400 ns within %.
                     # The current is averaged over 300-400 ns: read at one time point it carried
                     # the integration's ringing (the solver's steps are ns long by then), +-20 nA
                     # for a flop parked with CLK high, where the mean is tens of pA
                     ".control", "set noaskquit", "tran 50p 400n", "echo POINT 0",
                     "meas tran qdd integ i(VDD) from=300n to=400n", "meas tran qv find v(q) at=399n",
                     "quit", ".endc", ".end"]
            what = f"{cell} {corner.name} leakage Q={q} CLK={clk}"
            m = spice.blocks(spice.run("\n".join(lines) + "\n", workdir, f"leak_q{q}_c{clk}", what))[0]
            spice.require(m, ("qdd", "qv"), what)
            if (m["qv"] > 0.8 * v) != bool(q):
                raise CharError(f"{what}: Q = {m['qv']:.3f} V, not {q}")
            out.append({"inputs": {"CLK": clk, "D": q}, "outputs": {"Q": q},
                        "power": -m["qdd"] / 100e-9 * v * 1e12})
    return out


def functional(cell: str, info, corner: Corner, netlist: Path, workdir: Path,
               pattern=(0, 1, 1, 0, 1, 0, 0, 1), period: float = 4.0) -> list[str]:
    """Clock `pattern` into D one bit per cycle (D changes mid-low-phase); Q sampled just before
    each next rising edge must equal the bit captured, a clean level. D also toggles once while
    CLK is high and once while it is low without an edge: Q must not follow. Returns mismatches."""
    v = corner.vdd
    edges = [period * (k + 1) for k in range(len(pattern))]
    changes = [(e - period / 4, b) for e, b in zip(edges, pattern)]
    # extra D pulses between edges: a glitch while CLK high, one while low (no capture)
    glitch_hi = (edges[-1] + period * 0.25, 1 - pattern[-1])
    glitch_back = (edges[-1] + period * 0.45, pattern[-1])
    glitch_lo = (edges[-1] + period * 0.6, 1 - pattern[-1])
    glitch_lo_back = (edges[-1] + period * 0.75, pattern[-1])
    changes += [glitch_hi, glitch_back, glitch_lo, glitch_lo_back]
    lines = [f"* {cell} functional {corner.name}", spice.header(corner, netlist), supplies(v),
             _clock(v, SLEWS[2], edges, period / 2), _data(v, SLEWS[2], changes),
             spice.instance(netlist, cell, _nodes(info, {"CLK": "clk", "D": "d", "Q": "q"})),
             f"CQ q 0 {FUNC_LOAD}p"]
    samples = [e + period * 0.9 for e in edges]
    ctl = [".control", "set noaskquit", f"tran 5p {samples[-1] + 0.2}n", "echo POINT 0"]
    ctl += [f"meas tran s{k} find v(q) at={t}n" for k, t in enumerate(samples)]
    ctl += ["quit", ".endc", ".end"]
    what = f"{cell} {corner.name} functional"
    m = spice.blocks(spice.run("\n".join(lines + ctl) + "\n", workdir, "functional", what))[0]
    bad = []
    for k, b in enumerate(pattern):
        spice.require(m, (f"s{k}",), what)
        got = m[f"s{k}"]
        level = 1 if got > 0.8 * v else 0 if got < 0.2 * v else None
        if level != b:
            bad.append(f"{cell} {corner.name} edge {k}: Q = {got:.3f} V, want {b}")
    return bad
