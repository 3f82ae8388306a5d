"""The benches every cell gets on its extracted netlist: timing/power tables, leakage, pin
capacitance, a functional check against its function, and DC checks for cells without logic.

Thresholds follow the kit's Liberty: delays 50 %-50 %, transitions 20 %-80 %, slews given 20-80 %
(so a ramp lasts slew / 0.6). Energies are per transition, in pJ (pF x V^2, the Liberty unit).

Internal energy of an edge: the charge drawn from VDD and the charge sunk into VSS over the edge's
window, each less its static (leakage) part, averaged and times VDD, less half the load's C V^2.
Splitting the two supplies evenly gives rise and fall edges each their share of the short-circuit and
internal-node energy, and over a full cycle the two edges sum to the supply energy less C V^2.
"""
import itertools
from dataclasses import dataclass
from pathlib import Path

from zapla.char import spice
from zapla.char.spice import CharError, Corner
from zapla.views.liberty_function import evaluate

# The kit's 7 x 7 grid (input slew ns x load pF); its table point 0.3294 ns / 0.0648 pF is on it.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
KIT_POINT = (0.3294, 0.0648)
FUNC_LOAD = 0.010          # pF on each output in the functional check
FUNC_PERIOD = 4.0          # ns each input vector is held
TIE_LOAD_UA = 10.0         # DC load current drawn from a tie output (uA)
TIE_MARGIN = 0.05          # a tie output under that load stays within this of its rail (V)
LEAK_BOUND_PA = 1.0        # tap/fill: VDD-VSS current bound at every corner (pA)


@dataclass(frozen=True)
class Arc:
    inp: str
    out: str
    positive: bool            # output follows input (positive_unate) or opposes it
    side: tuple               # ((pin, value), ...) for the other inputs, sensitising the arc


def arcs(info) -> list[Arc]:
    """One arc per input/output pair, sensitised by the first side assignment that lets the
    input toggle the output."""
    out = []
    for o, fn in info.outputs.items():
        for i in info.inputs:
            others = [p for p in info.inputs if p != i]
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo, hi = evaluate(fn, {**side, i: 0}), evaluate(fn, {**side, i: 1})
                if lo != hi:
                    out.append(Arc(i, o, bool(hi), tuple(sorted(side.items()))))
                    break
    return out


def supplies(v: float) -> str:
    """VDD and a 0 V VSS source, so the current into each rail can be measured."""
    return f"VDD vdd 0 {v}\nVSS vss 0 0"


def _nodes(info, extra: dict | None = None) -> dict:
    nodes = {"VDD": "vdd", "VSS": "vss"}
    for p in (*info.inputs, *info.outputs):
        nodes[p] = p.lower()
    nodes.update(extra or {})
    return nodes


def timing_slew(cell: str, info, corner: Corner, arc: Arc, slew: float, netlist: Path,
                workdir: Path, loads=LOADS) -> list[dict]:
    """All loads at one input slew for one arc: delays, transitions, energies, input charge.
    Any slew and loads may be asked for (the table check re-simulates off-grid points)."""
    v = corner.vdd
    ramp = slew / 0.6
    t1 = 0.2 + 0.1 * ramp
    # window per edge: the weakest output here (condeval CUT, two series PMOS) needs ~25 ns/pF at
    # the slow corner to pass 80 %
    settle = ramp + 1.5 + 25 * max(loads)
    t2 = t1 + settle
    tstop = t2 + settle
    a, y = arc.inp.lower(), arc.out.lower()
    lines = [f"* {cell} {arc.inp}->{arc.out} {corner.name} slew {slew} ns", spice.header(corner, netlist),
             supplies(v),
             f"VIN {a} 0 PWL(0 0 {t1}n 0 {t1 + ramp}n {v} {t2}n {v} {t2 + ramp}n 0)"]
    for p, val in arc.side:
        lines.append(f"V{p} {p.lower()} 0 {v * val}")
    lines.append(spice.instance(netlist, cell, _nodes(info)))
    for o in info.outputs:
        if o != arc.out:
            lines.append(f"CO{o} {o.lower()} 0 {FUNC_LOAD}p")
    lines.append(f"CL {y} 0 {loads[0]}p")
    e1, e2 = ("rise", "fall") if arc.positive else ("fall", "rise")
    ctl = [".control", "set noaskquit"]
    for k, load in enumerate(loads):
        ctl += [f"alter CL = {load}p", f"tran 1p {tstop}n 0 5p", f"echo POINT {k}"]
        for n, (edge, tin, tend, ein) in enumerate(((e1, t1, t2, "rise"), (e2, t2, tstop, "fall"))):
            lo, hi = (0.2 * v, 0.8 * v) if edge == "rise" else (0.8 * v, 0.2 * v)
            ctl += [f"meas tran d{n} trig v({a}) val={v / 2} {ein}=1 targ v({y}) val={v / 2} {edge}=1",
                    f"meas tran t{n} trig v({y}) val={lo} {edge}=1 targ v({y}) val={hi} {edge}=1",
                    f"meas tran q{n} integ i(VDD) from={tin - 0.05}n to={tend}n",
                    f"meas tran g{n} integ i(VSS) from={tin - 0.05}n to={tend}n",
                    f"meas tran sq{n} find i(VDD) at={tend - 0.02}n",
                    f"meas tran sg{n} find i(VSS) at={tend - 0.02}n",
                    f"meas tran c{n} integ i(VIN) from={tin - 0.05}n to={tend}n"]
    ctl += ["quit", ".endc", ".end"]
    what = f"{cell} {corner.name} {arc.inp}->{arc.out} slew {slew} ns"
    tag = f"{arc.inp}_{arc.out}_s{slew:g}" + ("" if loads == LOADS else "_" + "_".join(f"{x:g}" for x in loads))
    text = spice.run("\n".join(lines + ctl) + "\n", workdir, tag, what)
    pts = spice.blocks(text)
    if len(pts) != len(loads):
        raise CharError(f"{what}: {len(pts)} of {len(loads)} load points simulated")
    rows = []
    for load, m in zip(loads, pts):
        spice.require(m, [f"{k}{n}" for k in ("d", "t", "q", "g", "sq", "sg", "c") for n in (0, 1)],
                      f"{what} load {load} pF")
        row = {}
        for n, edge, (tin, tend) in ((0, e1, (t1, t2)), (1, e2, (t2, tstop))):
            span = (tend - tin + 0.05) * 1e-9
            q_vdd = -(m[f"q{n}"] - m[f"sq{n}"] * span)            # C drawn from VDD, static removed
            q_vss = m[f"g{n}"] - m[f"sg{n}"] * span               # C sunk into VSS, static removed
            internal = (q_vdd + q_vss) / 2 * v * 1e12 - load * v * v / 2   # pJ
            row[edge] = {"delay": m[f"d{n}"] * 1e9, "transition": m[f"t{n}"] * 1e9,  # 20-80 %, derate 1
                         "energy": internal}
            if m[f"d{n}"] <= 0 or m[f"t{n}"] <= 0:
                raise CharError(f"{what} load {load} pF: non-positive {edge} delay or transition")
        # input charge over each input edge / V = pin capacitance (pF), rise and fall
        row["cin_rise"] = -m["c0"] / v * 1e12
        row["cin_fall"] = m["c1"] / v * 1e12
        rows.append(row)
    return rows


def _vectors(info) -> list[dict]:
    return [dict(zip(info.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(info.inputs))]


def leakage(cell: str, info, corner: Corner, netlist: Path, workdir: Path) -> list[dict]:
    """Static power (pW) at every input state; outputs from the function give the `when`."""
    v = corner.vdd
    vecs = _vectors(info) if info.inputs else [{}]
    lines = [f"* {cell} leakage {corner.name}", spice.header(corner, netlist), supplies(v)]
    for p in info.inputs:
        lines.append(f"V{p} {p.lower()} 0 0")
    lines.append(spice.instance(netlist, cell, _nodes(info)))
    ctl = [".control", "set noaskquit"]
    for k, vec in enumerate(vecs):
        ctl += [f"alter V{p} dc = {v * b}" for p, b in vec.items()]
        ctl += ["op", f"echo POINT {k}", "print -i(VDD)"]
    ctl += ["quit", ".endc", ".end"]
    what = f"{cell} {corner.name} leakage"
    text = spice.run("\n".join(lines + ctl) + "\n", workdir, "leakage", what)
    pts = spice.blocks(text)
    if len(pts) != len(vecs):
        raise CharError(f"{what}: {len(pts)} of {len(vecs)} states solved")
    out = []
    for vec, m in zip(vecs, pts):
        cur = next(iter(m.values()), None)
        if cur is None:
            raise CharError(f"{what}: no supply current at {vec}")
        outs = {o: evaluate(fn, vec) for o, fn in info.outputs.items()}
        out.append({"inputs": vec, "outputs": outs, "power": cur * v * 1e12})
    return out


def functional(cell: str, info, corner: Corner, netlist: Path, workdir: Path) -> list[str]:
    """Every input vector in turn (each held FUNC_PERIOD ns); each output sampled at the end of the
    period must be a clean 0 (< 20 % VDD) or 1 (> 80 % VDD) equal to the function. Returns the
    mismatches (empty = pass)."""
    v = corner.vdd
    vecs = _vectors(info)
    edge = 0.05
    lines = [f"* {cell} functional {corner.name}", spice.header(corner, netlist), supplies(v)]
    for p in info.inputs:
        pts, t, prev = ["0", "0"], 0.0, 0
        for vec in vecs:
            b = vec[p]
            pts += [f"{t + edge}n", f"{v * b}"] if b != prev else []
            prev = b
            t += FUNC_PERIOD
            pts += [f"{t}n", f"{v * b}"]
        lines.append(f"V{p} {p.lower()} 0 PWL({' '.join(pts)})")
    lines.append(spice.instance(netlist, cell, _nodes(info)))
    for o in info.outputs:
        lines.append(f"C{o} {o.lower()} 0 {FUNC_LOAD}p")
    ctl = [".control", "set noaskquit", f"tran 5p {len(vecs) * FUNC_PERIOD + 1}n"]
    for k in range(len(vecs)):
        ctl.append(f"echo POINT {k}")
        for o in info.outputs:
            # a meas named like a node would shadow it for the next meas: prefix the result name
            ctl.append(f"meas tran out_{o.lower()} find v({o.lower()}) at={(k + 1) * FUNC_PERIOD - 0.1}n")
    ctl += ["quit", ".endc", ".end"]
    what = f"{cell} {corner.name} functional"
    text = spice.run("\n".join(lines + ctl) + "\n", workdir, "functional", what)
    pts = spice.blocks(text)
    bad = []
    for vec, m in zip(vecs, pts):
        for o, fn in info.outputs.items():
            spice.require(m, (f"out_{o.lower()}",), f"{what} at {vec}")
            got = m[f"out_{o.lower()}"]
            want = evaluate(fn, vec)
            level = 1 if got > 0.8 * v else 0 if got < 0.2 * v else None
            if level != want:
                bad.append(f"{cell} {corner.name} {vec}: {o} = {got:.3f} V, want {want}")
    if len(pts) != len(vecs):
        bad.append(f"{what}: {len(pts)} of {len(vecs)} vectors simulated")
    return bad


def tie_dc(cell: str, info, corner: Corner, netlist: Path, workdir: Path) -> dict:
    """Tie output voltage with TIE_LOAD_UA drawn towards the other rail; must stay within
    TIE_MARGIN of its own rail."""
    v = corner.vdd
    (o, fn), = info.outputs.items()
    high = fn == "1"
    load = f"I{o} {o.lower()} 0 {TIE_LOAD_UA}u" if high else f"I{o} vdd {o.lower()} {TIE_LOAD_UA}u"
    deck = "\n".join([f"* {cell} tie DC {corner.name}", spice.header(corner, netlist), supplies(v),
                      spice.instance(netlist, cell, _nodes(info)), load, ".control", "set noaskquit",
                      "op", "echo POINT 0", f"print v({o.lower()})", "quit", ".endc", ".end"]) + "\n"
    what = f"{cell} {corner.name} tie DC"
    m = spice.blocks(spice.run(deck, workdir, "tie_dc", what))
    vo = next(iter(m[0].values())) if m and m[0] else None
    if vo is None:
        raise CharError(f"{what}: no output voltage")
    err = (v - vo) if high else vo
    return {"pin": o, "v": vo, "margin": err, "pass": err <= TIE_MARGIN,
            "stated": f"{o} within {TIE_MARGIN * 1000:.0f} mV of its rail at {TIE_LOAD_UA:.0f} uA"}


def rail_leak(cell: str, info, corner: Corner, netlist: Path, workdir: Path) -> dict:
    """Tap and fill: DC current from VDD to VSS in the extracted netlist, bound LEAK_BOUND_PA."""
    deck = "\n".join([f"* {cell} rail leakage {corner.name}", spice.header(corner, netlist),
                      supplies(corner.vdd), spice.instance(netlist, cell, _nodes(info)),
                      "Rkeep vdd 0 1e15", ".control", "set noaskquit", "op", "echo POINT 0",
                      "print -i(VDD)", "quit", ".endc", ".end"]) + "\n"
    what = f"{cell} {corner.name} rail leakage"
    m = spice.blocks(spice.run(deck, workdir, "rail_leak", what))
    cur = next(iter(m[0].values())) if m and m[0] else None
    if cur is None:
        raise CharError(f"{what}: no supply current")
    # Rkeep (1e15 ohm, 1.3 fA) only keeps the node defined when the cell has no device at all
    pa = (cur - corner.vdd / 1e15) * 1e12
    return {"current_pA": pa, "pass": abs(pa) < LEAK_BOUND_PA,
            "stated": f"VDD to VSS current below {LEAK_BOUND_PA} pA"}
