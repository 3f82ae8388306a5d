"""Single-event bench: critical charge per node and single-copy injection.

    python -m zapla.char.seu          # reports/seu.md (make seu)

A strike is a double-exponential current pulse
    I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)),   t >= t0,
whose integral is Q: ngspice's EXP(0 I0 t0 tr t0 tf) source with I0 = Q / (tf - tr). Defaults
tr = 5 ps, tf = 50 ps. Polarity 'n': charge collected by an NMOS drain, the pulse runs from the node
to ground (pulls a node at 1 towards 0); polarity 'p': a PMOS drain, from ground into the node
(pulls a node at 0 towards 1). Each node is struck with each polarity in the state in which that
polarity can flip it (n while it is at 1, p while it is at 0), so both stored values are used.

Flops (zapla_dff, zapla_tmrdff): the flop first takes the complement of D (a clock pulse at 0.5 ns),
so every copy must change state to store D (a copy that has lost its clock keeps the old value);
D changes at 1.6 ns, then CLK rises at T1 = 3.5 ns (the flop takes D), stays high
for one phase (the master holds: strikes on m1 and m2) and low for one phase (the slave holds:
strikes on s1 and Q); strikes land 40 % into their phase, away from either clock edge. The stored
value is upset when the flop's output, sampled at the end of the low phase (just before the next
rising edge, after the hold), differs from D. For zapla_tmrdff, a copy's nodes are judged by that
copy's own output q<k> (probed); the voted output Q is a static gate, which a strike cannot flip
persistently, so its row gives the charge at which Q's transient first crosses VDD/2 (a SET).

The PLA's dynamic nodes use the critical path of zapla.char.array_bench (condeval driver, 200 MHz,
4 cycles, extracted or schematic as chosen): a strike lands 1.25 ns into the evaluation of cycle 0
(product true: a pulled up and held; b discharged) or cycle 1 (product false: a held low by the
AND pull-down; b pre-charged and held by zapla_outbuf's keeper), and the charge is critical when
that evaluation's output is wrong.

Netlists: "extracted" (default) instantiates build/pex/<cell>.pex.spice (`make pex`) in its .SUBCKT
port order; schematic node names are found in it through kpex's LVS cross-reference (the
.lvsdb beside the extraction) or by name (kpex keeps the schematic's names, possibly with a
hierarchical prefix or a numeric suffix); the pulse goes into the net's drain diffusion node (its
nSD sub-node for an n strike, pSD for p) where there is one. "schematic": the independently
written CDL (M -> XM, as array_bench.cdl_to_spice).
"""
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zapla.char import spice
from zapla.char.array_bench import cdl_to_spice
from zapla.char.spice import CORNERS, CharError
from zapla.checks.pex import subckt_ports

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "schematics"
PEX = ROOT / "build" / "pex"
WORK = ROOT / "build" / "seu"
REPORT = ROOT / "reports" / "seu.md"

TR_PS = 5.0          # default tau rise
TF_PS = 50.0         # default tau fall
QMAX_FC = 1000.0     # 1 pC: the largest charge searched and injected
REL_TOL = 0.01       # bisection to 1 % ...
ABS_TOL_FC = 0.5     # ... or 0.5 fC, whichever is reached first
SEU_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
NETLISTS = ("extracted", "schematic")
POLARITIES = ("n", "p")
CELLS = ("zapla_dff", "zapla_tmrdff")
# schematic storage nodes of zapla_dff and the clock phase in which each holds its value
DFF_STORAGE = (("m1", "high"), ("m2", "high"), ("s1", "low"), ("Q", "low"))
# the logic value of each zapla_dff storage node when the flop stores d
DFF_VALUE = {"m1": lambda d: 1 - d, "m2": lambda d: d, "s1": lambda d: 1 - d, "Q": lambda d: d}
SINGLE_COPY_FC = (50.0, 1000.0)   # charges of the single-copy injection test
LOAD_FF = 5.0                     # on the flop's output


class SeuError(ValueError):
    """A bench request outside physical sense, or a node/corner/cell the bench does not know."""


# ---------------------------------------------------------------- the pulse
@dataclass(frozen=True)
class Pulse:
    q_fc: float
    tr_ps: float = TR_PS
    tf_ps: float = TF_PS

    def __post_init__(self):
        check_pulse(self.q_fc, self.tr_ps, self.tf_ps)

    @property
    def peak_a(self) -> float:
        """I0 = Q / (tf - tr), the amplitude of the two exponentials (A)."""
        return self.q_fc * 1e-15 / ((self.tf_ps - self.tr_ps) * 1e-12)


def _num(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise SeuError(f"{what} {x!r}: must be a finite number")
    return float(x)


def check_pulse(q_fc, tr_ps, tf_ps) -> None:
    q, tr, tf = _num(q_fc, "charge"), _num(tr_ps, "tau rise"), _num(tf_ps, "tau fall")
    if q < 0:
        raise SeuError(f"charge {q} fC is negative: give the collected charge as a magnitude and "
                       f"the direction as polarity 'n' or 'p'")
    if tr <= 0 or tf <= 0:
        raise SeuError(f"tau rise {tr} ps and tau fall {tf} ps must both be positive")
    if tf <= tr:
        raise SeuError(f"tau fall {tf} ps must exceed tau rise {tr} ps (a double-exponential "
                       f"pulse collects its charge slower than it rises)")


def check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise SeuError(f"unknown corner {corner!r}: {', '.join(CORNERS)}")


def check_polarity(pol: str) -> None:
    if pol not in POLARITIES:
        raise SeuError(f"unknown polarity {pol!r}: 'n' (NMOS drain, pulls down) or 'p' (PMOS "
                       f"drain, pulls up)")


def source(name: str, node: str, pol: str, pulse: Pulse, t0_ns: float) -> str:
    """The current source of one strike on `node`, starting at t0."""
    check_polarity(pol)
    a, b = (node, "0") if pol == "n" else ("0", node)   # current flows a -> source -> b
    return (f"{name} {a} {b} EXP(0 {pulse.peak_a:.6e} {t0_ns}n {pulse.tr_ps}p {t0_ns}n "
            f"{pulse.tf_ps}p)")


# ---------------------------------------------------------------- netlists and node names
def _cdl(cell: str) -> str:
    p = SCHEMATICS / f"{cell}.cdl"
    if not p.exists():
        raise SeuError(f"{cell}: no schematic {p.relative_to(ROOT)} (needed by the SEU bench)")
    return p.read_text()


def _parse_cdl(text: str) -> dict:
    """subckt name (lower) -> {'name', 'ports', 'insts': [(iname, conns, cell)], 'nets'}"""
    out, cur = {}, None
    for raw in text.replace("\n+", " ").splitlines():
        t = raw.split("*", 1)[0].split() if not raw.lstrip().startswith("*") else []
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            cur = {"name": t[1], "ports": t[2:], "insts": [], "nets": set(t[2:])}
            out[t[1].lower()] = cur
        elif t[0].upper() == ".ENDS":
            cur = None
        elif cur is not None:
            pos = [x for x in t[1:] if "=" not in x]
            if t[0][0].upper() == "M":
                cur["nets"].update(pos[:4])
            elif t[0][0].upper() == "X":
                cur["insts"].append((t[0], pos[:-1], pos[-1]))
                cur["nets"].update(pos[:-1])
    return out


def _blocks(cell: str) -> dict[str, str]:
    """The .SUBCKT blocks of `cell` and every cell it instantiates, children first (lower-case
    name -> text): from the cell's own file, and a child's own file where that lacks it."""
    out: dict[str, str] = {}

    def split(text):
        return {m.group(1).lower(): m.group(0) for m in
                re.finditer(r"^\.SUBCKT\s+(\S+).*?^\.ENDS\b.*$", text, re.M | re.I | re.S)}

    def walk(c, known):
        if c.lower() in out:
            return
        if c.lower() not in known:
            known = known | split(_cdl(c))
        if c.lower() not in known:
            raise SeuError(f"{c}: no .SUBCKT {c} in schematics/{c}.cdl")
        for _, _, child in _parse_cdl(known[c.lower()])[c.lower()]["insts"]:
            walk(child, known)
        out[c.lower()] = known[c.lower()]
    walk(cell, {})
    return out


def _deps(cell: str) -> list[str]:
    """The cell and every cell it instantiates, children first."""
    return list(_blocks(cell))


def schematic_net(cell: str, path: str) -> tuple[list[str], str, bool]:
    """A schematic node 'X0/m1' of `cell` resolved through port connections:
    (instance chain, net in the innermost subckt, whether it is a port of `cell`)."""
    subs = {}
    for text in _blocks(cell).values():
        subs |= _parse_cdl(text)
    parts = [p for p in re.split(r"[/.]", path) if p]
    if not parts:
        raise SeuError(f"{cell}: empty node name")
    chain, cur, stack = [], subs[cell.lower()], []
    for inst in parts[:-1]:
        hit = [i for i in cur["insts"] if i[0].lower() == inst.lower()]
        if not hit:
            raise SeuError(f"{cell}: no instance {inst!r} on the path to node {path!r}")
        stack.append((cur, hit[0]))
        chain.append(hit[0][0])
        cur = subs[hit[0][2].lower()]
    net = next((n for n in cur["nets"] if n.lower() == parts[-1].lower()), None)
    if net is None:
        raise SeuError(f"{cell}: no node {path!r} in the schematic ({cur['name']} has "
                       f"{', '.join(sorted(cur['nets']))})")
    # a port of an inner subckt is the parent's net it connects to
    while stack and net in cur["ports"]:
        parent, (iname, conns, _) = stack.pop()
        net = conns[cur["ports"].index(net)]
        chain.pop()
        cur = parent
    return chain, net, (not stack and net in cur["ports"] and cur is subs[cell.lower()])


class Netlist:
    """One cell's netlist for the bench: the definitions, the ports, and schematic node names
    turned into the names ngspice knows under instance X1 (or a top-level net for a port)."""

    def __init__(self, cell: str, netlists: str = "extracted"):
        if cell not in CELLS:
            raise SeuError(f"unknown cell {cell!r}: {', '.join(CELLS)}")
        if netlists not in NETLISTS:
            raise SeuError(f"unknown netlists {netlists!r}: {' or '.join(NETLISTS)}")
        self.cell, self.netlists = cell, netlists
        if netlists == "schematic":
            texts = list(_blocks(cell).values())
            self.defs = "\n".join(cdl_to_spice(t) for t in texts)
            self.ports = _parse_cdl(texts[-1])[cell.lower()]["ports"]
        else:
            self.pex = PEX / f"{cell}.pex.spice"
            if not self.pex.exists():
                raise SeuError(f"{cell}: no extracted netlist {self.pex.relative_to(ROOT)}: run "
                               f"`PYTHONPATH=. .venv/bin/python -m zapla.char.run pex` (or use "
                               f"netlists='schematic')")
            self._xref = None
            self.ports = subckt_ports(self.pex, cell)
            text = self.pex.read_text()
            self.elements, self.body_nodes = _pex_body(text, cell)
            self.defs = f".include {self.pex.resolve()}"

    # -- instance
    def instance(self) -> str:
        nodes = {"clk": "clk", "d": "d", "q": "q", "vdd": "vdd", "vss": "vss"}
        missing = [p for p in self.ports if p.lower() not in nodes]
        if missing:
            raise SeuError(f"{self.cell}: ports {missing} have no node in the SEU bench")
        return f"X1 {' '.join(nodes[p.lower()] for p in self.ports)} {self.cell}"

    # -- node names
    def node(self, path: str, pol: str | None = None) -> str:
        """The deck's name for schematic node `path` ('m1', 'X0/s1', 'Q'); for a strike of
        polarity `pol` on an extracted net, its nSD or pSD drain sub-node where it has one."""
        chain, net, is_port = schematic_net(self.cell, path)
        if self.netlists == "schematic":
            return net.lower() if is_port else ".".join(["x1", *chain, net]).lower()
        base = self._layout_net(chain, net, is_port, path)
        if pol is not None:
            sd = "nsd" if pol == "n" else "psd"
            subs = sorted(n for n in self.body_nodes
                          if re.fullmatch(rf"{re.escape(base)}\.p\d+\.{sd}", n, re.I))
            if subs:
                return f"x1.{subs[0]}"
        if is_port and pol is None:
            return net.lower()
        return f"x1.{base}"

    def _layout_net(self, chain, net, is_port, path) -> str:
        bases = {re.sub(r"\.(p|\$)\d+\.\w+$", "", n, flags=re.I) for n in self.body_nodes}
        if is_port:
            hit = [b for b in bases if b.lower() == net.lower()]
            if hit:
                return hit[0]
        want = [*(c.lower() for c in chain), net.lower()]
        # 1. kpex's LVS cross-reference: layout net paired with the schematic net
        # (KLayout's SPICE reader names a subckt instance 'X0' as '0' in flattened net names)
        keys = [".".join(want), ".".join([*(re.sub(r"^x", "", c) for c in want[:-1]), want[-1]])]
        xr = next((self.xref()[k] for k in keys if k in self.xref()), None)
        if xr:     # the netlist escapes kpex's '$' names ('\$4')
            hit = [b for b in bases if b.replace("\\", "") == xr]
            if hit:
                return hit[0]
        # 2. by name: exact, with a hierarchical prefix, or with a numeric suffix
        def toks(b):
            return [t for t in re.split(r"[./:|]", b.replace("\\", "").lower()) if t]
        exact = [b for b in bases if toks(b) == want]
        prefixed = [b for b in bases if toks(b)[-len(want):] == want]
        suffixed = [b for b in bases if len(toks(b)) >= len(want)
                    and toks(b)[-len(want):-1] == want[:-1]
                    and re.fullmatch(rf"{re.escape(want[-1])}[_#$]\d+", toks(b)[-1])]
        for found in (exact, prefixed, suffixed):
            if len(found) == 1:
                return found[0]
            if len(found) > 1:
                raise SeuError(f"{self.cell}: node {path!r} is ambiguous in {self.pex.name}: "
                               f"{', '.join(sorted(found))}")
        near = sorted(b for b in bases if want[-1] in b.lower())[:8]
        raise SeuError(f"{self.cell}: node {path!r} (schematic net {'.'.join(want)}) not found in "
                       f"the extracted netlist {self.pex.relative_to(ROOT)}"
                       + (f"; similar: {', '.join(near)}" if near else "")
                       + " (label the net in the layout, or check the LVS cross-reference)")

    def xref(self) -> dict[str, str]:
        """schematic net (lower, dotted path) -> layout net, from kpex's lvsdb (top circuit)."""
        if self._xref is not None:
            return self._xref
        self._xref = {}
        db_files = sorted((PEX / f"{self.cell}_kpex").glob(f"*/{self.cell}.lvsdb*"))
        if not db_files:
            return self._xref
        try:
            import klayout.db as kdb
            l = kdb.LayoutVsSchematic()
            l.read(str(db_files[0]))
            x = l.xref()
            for cp in x.each_circuit_pair():
                a, b = cp.first(), cp.second()
                if not a or not b or a.name.lower() != self.cell.lower():
                    continue
                for npair in x.each_net_pair(cp):
                    la, sc = npair.first(), npair.second()
                    if la and sc:
                        self._xref[sc.expanded_name().lower().replace("/", ".")] = la.expanded_name()
        except Exception:      # an unreadable database: fall back to names
            self._xref = {}
        return self._xref


def _pex_body(text: str, cell: str) -> tuple[list[str], set[str]]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS", text, re.M | re.I | re.S)
    if not m:
        raise SeuError(f"{cell}: no .SUBCKT {cell} in its extracted netlist")
    elems, nodes = [], set()
    for line in m.group(0).replace("\n+", " ").splitlines()[1:-1]:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        elems.append(line)
        k = t[0][0].upper()
        n = {"X": 4, "M": 4, "C": 2, "R": 2, "D": 2}.get(k, 2)
        nodes.update(x for x in t[1:1 + n] if "=" not in x)
    nodes.update(subckt_ports_text(m.group(0)))
    return elems, nodes


def subckt_ports_text(block: str) -> list[str]:
    return block.replace("\n+", " ").splitlines()[0].split()[2:]


# ---------------------------------------------------------------- flop decks
def _phase_ns(pulse: Pulse) -> float:
    return max(2.0, 1.0 + 20 * pulse.tf_ps * 1e-3)


T0 = 0.5      # ns, the rising edge that stores !D
T0_FALL = 1.5
T_D = 1.6     # D changes from !D to D
T1 = 3.5      # ns, the rising edge that stores D
EDGE = 0.05   # ns


@dataclass
class FlopRun:
    q: float                 # voted/flop output at the sample, V
    probes: dict             # copy outputs at the sample, V
    qlo: float               # output min/max between strike and sample, V
    qhi: float
    vdd: float
    before: dict             # the probes just before T1 (where they hold !D), V

    def level(self, v):
        return 1 if v > 0.8 * self.vdd else 0 if v < 0.2 * self.vdd else None


def flop_run(net: Netlist, corner: str, d: int, strike: tuple | None = None,
             pulse: Pulse | None = None, probes: tuple = (), tag: str = "x",
             workdir: Path = WORK, max_step_ps: float | None = None) -> FlopRun:
    """D = !d stored first, then D = d; CLK rises at T1, falls after one phase, rises again after the next; strike =
    (node path, polarity, phase 'high'|'low') with `pulse`; the output sampled just before the
    second rising edge. `probes`: schematic nodes whose voltages are sampled too, there and just
    before T1 (where every flop copy holds !d, taken at the first edge)."""
    check_corner(corner)
    c = CORNERS[corner]
    pulse = pulse or Pulse(0.0)
    P = _phase_ns(pulse)
    t_fall, t_end = T1 + P, T1 + 2 * P
    v = c.vdd
    lines = [f"* SEU bench {net.cell} ({net.netlists}) "
             f"{corner} D={d} strike={strike} Q={pulse.q_fc} fC",
             f".lib {spice.MODELS} {c.models}", f".temp {c.temp}", ".option reltol=1e-4",
             net.defs, f"VDD vdd 0 {v}", "VSS vss 0 0",
             f"VCLK clk 0 PWL(0 0 {T0}n 0 {T0 + EDGE}n {v} {T0_FALL}n {v} {T0_FALL + EDGE}n 0 "
             f"{T1}n 0 {T1 + EDGE}n {v} {t_fall}n {v} {t_fall + EDGE}n 0 "
             f"{t_end}n 0 {t_end + EDGE}n {v})",
             f"VD d 0 PWL(0 {v * (1 - d)} {T_D}n {v * (1 - d)} {T_D + EDGE}n {v * d})",
             net.instance(), f"CL q 0 {LOAD_FF}f"]
    t_hit = T1
    if strike:
        path, pol, phase = strike
        t_hit = T1 + 0.4 * P if phase == "high" else t_fall + 0.4 * P
        lines.append(source("Ihit", net.node(path, pol), pol, pulse, round(t_hit, 4)))
    names = {}
    for i, p in enumerate(probes):
        lines.append(f"Eprobe{i} probe{i} 0 {net.node(p)} 0 1")
        names[p] = f"probe{i}"
    ts = t_end - 0.05
    # time step at most tau rise (2 * tau rise was as good on zapla_tmrdff X0/s1, 4 * was 13 % off)
    step = min(2.0, pulse.tr_ps / 2)
    max_step = max_step_ps or pulse.tr_ps
    ctl = [".control", "set noaskquit", f"tran {step}p {t_end}n 0 {max_step}p", "echo POINT 0",
           f"meas tran qs find v(q) at={ts}n",
           f"meas tran qlo min v(q) from={t_hit}n to={ts}n",
           f"meas tran qhi max v(q) from={t_hit}n to={ts}n"]
    ctl += [f"meas tran p{i} find v(probe{i}) at={ts}n" for i in range(len(probes))]
    ctl += [f"meas tran b{i} find v(probe{i}) at={T1 - 0.1}n" for i in range(len(probes))]
    ctl += ["quit", ".endc", ".end"]
    what = f"SEU {net.cell} {net.netlists} {corner} D={d} {strike} {pulse.q_fc} fC"
    text = spice.run("\n".join(lines + ctl) + "\n", workdir, tag, what)
    m = spice.blocks(text)[0]
    spice.require(m, ["qs", "qlo", "qhi"] + [f"{k}{i}" for i in range(len(probes)) for k in "pb"],
                  what)
    return FlopRun(m["qs"], {p: m[f"p{i}"] for i, p in enumerate(probes)}, m["qlo"], m["qhi"], v,
                   {p: m[f"b{i}"] for i, p in enumerate(probes)})


def _tag(*parts) -> str:
    return re.sub(r"[^\w.-]+", "_", "_".join(str(p) for p in parts))


# ---------------------------------------------------------------- bisection
def bisect(flips, qmax: float = QMAX_FC, rel: float = REL_TOL, abs_fc: float = ABS_TOL_FC,
           start: float = 4.0) -> float:
    """Smallest charge (fC) for which flips(q) is true, to rel or abs_fc (whichever is looser,
    i.e. reached first); math.inf when even qmax does not flip. flips(0) must be false."""
    lo, hi = 0.0, start
    while not flips(hi):
        lo = hi
        if hi >= qmax:
            return math.inf
        hi = min(hi * 4, qmax)
    while hi - lo > max(rel * hi, abs_fc):
        mid = (lo + hi) / 2
        if flips(mid):
            hi = mid
        else:
            lo = mid
    return hi


@dataclass
class Qcrit:
    cell: str
    node: str         # schematic node ('X0/m1' ...)
    pol: str
    corner: str
    stored: int       # D (or the PLA cycle's wanted output)
    phase: str
    qcrit_fc: float   # inf: no upset up to QMAX_FC
    criterion: str
    tr_ps: float = TR_PS
    tf_ps: float = TF_PS
    netlists: str = "extracted"
    sims: int = 0


def _flop_cases(cell: str) -> list[tuple[str, str, str, int]]:
    """(node path, judged-by, phase, D) for every storage node and polarity that can flip it."""
    out = []
    if cell == "zapla_dff":
        copies = [("", "Q")]
    else:
        copies = [("X0/", "X0/Q")]          # one copy (the others are the same circuit)
    for pre, judge in copies:
        for n, phase in DFF_STORAGE:
            for d in (0, 1):
                pol = "n" if DFF_VALUE[n](d) == 1 else "p"
                out.append((pre + n, judge, phase, d, pol))
    if cell == "zapla_tmrdff":
        for d in (0, 1):
            out.append(("Q", "Q-SET", "low", d, "n" if d == 1 else "p"))
    return out


def flop_qcrit(cell: str, node: str, pol: str, corner: str, d: int, phase: str, judge: str,
               netlists: str = "extracted", tr_ps: float = TR_PS, tf_ps: float = TF_PS,
               rel: float = REL_TOL, abs_fc: float = ABS_TOL_FC, qmax: float = QMAX_FC) -> Qcrit:
    check_corner(corner)
    check_polarity(pol)
    check_pulse(0.0, tr_ps, tf_ps)
    net = Netlist(cell, netlists)
    net.node(node, pol)                       # unknown nodes fail before any simulation
    probes = (judge,) if judge not in ("Q", "Q-SET") else ()
    count = [0]

    def flips(q):
        count[0] += 1
        r = flop_run(net, corner, d, (node, pol, phase), Pulse(q, tr_ps, tf_ps), probes,
                     _tag(cell, netlists, corner, node, pol, d, f"{q:.4g}"))
        if judge == "Q-SET":   # a transient on the voted output crossing VDD/2
            return (r.qlo < r.vdd / 2) if d == 1 else (r.qhi > r.vdd / 2)
        got = r.level(r.probes[judge] if probes else r.q)
        return got != d

    if flips(0.0):
        raise CharError(f"{cell} {netlists} {corner} D={d}: the bench stores the wrong value "
                        f"without a strike")
    q = bisect(flips, qmax, rel, abs_fc)
    crit = ("voted Q transient crosses VDD/2" if judge == "Q-SET" else
            f"{'copy output ' + judge if probes else 'Q'} wrong after the hold")
    return Qcrit(cell, node, pol, corner, d, phase, q, crit, tr_ps, tf_ps, netlists, count[0])


# ---------------------------------------------------------------- single-copy injection
@dataclass
class CopyStrike:
    copy: int
    node: str
    pol: str
    d: int
    q_fc: float
    corner: str
    copy_flipped: bool
    voted_ok: bool
    copies_clocked: bool     # every copy's output was !d before T1 (each took the first edge)
    others_held: bool        # each copy not struck holds d at the sample

    @property
    def ok(self) -> bool:
        return self.voted_ok and self.copies_clocked and self.others_held


def single_copy(corner: str = "typ_1p20V_25C", netlists: str = "extracted",
                charges=SINGLE_COPY_FC, copies=(0, 1, 2), tr_ps: float = TR_PS,
                tf_ps: float = TF_PS, threads: int | None = None,
                nodes=tuple(n for n, _ in DFF_STORAGE)) -> list[CopyStrike]:
    """Strike every storage node (of `nodes`) of each copy of zapla_tmrdff, both stored values
    (so both polarities), at each charge: the voted Q sampled at the end of the hold must equal D,
    and every copy must have taken both edges (each copy's output !d before T1, and d after it in
    the copies not struck). The second part is what shows a copy that has lost its clock: the vote
    hides it, and its output, frozen at whatever it powered up to, may equal D by chance."""
    from zapla.checks.kit import workers
    check_corner(corner)
    for q in charges:
        check_pulse(q, tr_ps, tf_ps)
        if q > QMAX_FC:
            raise SeuError(f"charge {q} fC: the single-copy test goes up to {QMAX_FC:g} fC")
    net = Netlist("zapla_tmrdff", netlists)
    jobs = []
    for k in copies:
        for n, phase in DFF_STORAGE:
            if n not in nodes:
                continue
            for d in (0, 1):
                pol = "n" if DFF_VALUE[n](d) == 1 else "p"
                net.node(f"X{k}/{n}", pol)
                for q in charges:
                    jobs.append((k, n, phase, d, pol, q))

    def one(j):
        k, n, phase, d, pol, q = j
        # a verdict, not a critical charge: 2 x tau rise as the largest step, which flop_run's
        # note found as good as tau rise (and half the runs' time)
        outs = tuple(f"X{c}/Q" for c in range(3))
        r = flop_run(net, corner, d, (f"X{k}/{n}", pol, phase), Pulse(q, tr_ps, tf_ps), outs,
                     _tag("single", netlists, corner, k, n, d, q), max_step_ps=2 * tr_ps)
        return CopyStrike(k, n, pol, d, q, corner, r.level(r.probes[f"X{k}/Q"]) != d,
                          r.level(r.q) == d,
                          all(r.level(r.before[o]) == 1 - d for o in outs),
                          all(r.level(r.probes[o]) == d for c, o in enumerate(outs) if c != k))
    with ThreadPoolExecutor(threads or workers()) as ex:
        return list(ex.map(one, jobs))


def logic_test(netlists: str = "extracted", corner: str = "typ_1p20V_25C",
               cell: str = "zapla_tmrdff", seq=(0, 1, 1, 0, 1, 0), period_ns: float = 4.0) -> tuple[bool, list]:
    """Clock the sequence in (D changes mid low phase), Q sampled before each next rising edge."""
    check_corner(corner)
    c = CORNERS[corner]
    net = Netlist(cell, netlists)
    v, per = c.vdd, period_ns
    # CLK rises at k*per + per/2, D changes at k*per (CLK low)
    clk = ["0", "0"]
    for k in range(len(seq)):
        r = k * per + per / 2
        clk += [f"{r}n", "0", f"{r + EDGE}n", f"{v}", f"{r + per / 2 - EDGE}n", f"{v}",
                f"{r + per / 2}n", "0"]
    dpw = ["0", f"{v * seq[0]}"]
    for k in range(1, len(seq)):
        dpw += [f"{k * per}n", f"{v * seq[k - 1]}", f"{k * per + EDGE}n", f"{v * seq[k]}"]
    lines = [f"* logic test {cell} {netlists}", f".lib {spice.MODELS} {c.models}",
             f".temp {c.temp}", ".option reltol=1e-4", net.defs, f"VDD vdd 0 {v}", "VSS vss 0 0",
             f"VCLK clk 0 PWL({' '.join(clk)})", f"VD d 0 PWL({' '.join(dpw)})", net.instance(),
             f"CL q 0 {LOAD_FF}f"]
    samples = [(k + 1) * per + per / 2 - 0.1 for k in range(len(seq))]
    # 20 ps max step, as the flop benches (zapla.char.seqbench): the PWL corners are breakpoints,
    # so the edges are resolved finely anyway (at ngspice's default, the 5 ps print step, the
    # extracted zapla_tmrdff took about 60 s for six cycles)
    ctl = [".control", "set noaskquit", f"tran 5p {samples[-1] + 0.1}n 0 20p", "echo POINT 0"]
    ctl += [f"meas tran s{k} find v(q) at={t}n" for k, t in enumerate(samples)]
    ctl += ["quit", ".endc", ".end"]
    what = f"logic test {cell} {netlists} {corner}"
    text = spice.run("\n".join(lines + ctl) + "\n", WORK, _tag("logic", cell, netlists, corner),
                     what)
    m = spice.blocks(text)[0]
    spice.require(m, [f"s{k}" for k in range(len(seq))], what)
    outs = [m[f"s{k}"] for k in range(len(seq))]
    lv = [1 if o > 0.8 * v else 0 if o < 0.2 * v else None for o in outs]
    return lv == list(seq), outs


# ---------------------------------------------------------------- the PLA's dynamic nodes
PLA_CASES = (   # node, polarity, cycle (0: product true, 1: product false), why
    ("a", "p", 1, "product false: a held low by the AND pull-down; raising it discharges b"),
    ("a", "n", 0, "product true: a pulled up; lowering it may cut the pull-up (cut rises)"),
    ("b", "n", 1, "output false: b pre-charged, held by the weak keeper"),
    ("b", "p", 0, "output true: b held low by the OR pull-down"),
)
PLA_FREQ = 200.0
PLA_HIT_NS = 1.25        # into the evaluation phase


def pla_qcrit(node: str, pol: str, cycle: int, corner: str, netlists: str = "extracted",
              driver: str = "condeval", tr_ps: float = TR_PS, tf_ps: float = TF_PS,
              rel: float = REL_TOL, abs_fc: float = ABS_TOL_FC, qmax: float = QMAX_FC) -> Qcrit:
    from zapla.char import array_bench as ab
    check_corner(corner)
    check_polarity(pol)
    check_pulse(0.0, tr_ps, tf_ps)
    if node not in ("a", "b"):
        raise SeuError(f"unknown PLA node {node!r}: the dynamic nodes are 'a' (product line) and "
                       f"'b' (output line)")
    if cycle not in range(ab.CYCLES):
        raise SeuError(f"cycle {cycle}: 0..{ab.CYCLES - 1}")
    per = 1e3 / PLA_FREQ
    t0 = cycle * per + per / 2 + PLA_HIT_NS
    count = [0]

    def flips(q):
        count[0] += 1
        inj = source("Ihit", node, pol, Pulse(q, tr_ps, tf_ps), t0) if q > 0 else ""
        r = ab.run(driver, corner, PLA_FREQ, workdir=WORK / "pla", netlists=netlists, inject=inj,
                   tag=_tag("pla", driver, corner, netlists, node, pol, cycle, f"{q:.4g}"))
        v = CORNERS[corner].vdd
        o = r.outs[cycle]
        lv = 1 if o > 0.8 * v else 0 if o < 0.2 * v else None
        return lv != r.want[cycle]

    if flips(0.0):
        raise CharError(f"PLA {driver} {corner} {netlists}: cycle {cycle} wrong without a strike")
    q = bisect(flips, qmax, rel, abs_fc)
    return Qcrit("pla_" + driver, node, pol, corner, 1 - cycle, "evaluation", q,
                 f"output of cycle {cycle} evaluation wrong", tr_ps, tf_ps, netlists, count[0])


# ---------------------------------------------------------------- report
def available(netlists: str = "extracted") -> bool:
    """Whether the netlists the report needs exist (schematics or extractions)."""
    if netlists == "schematic":
        return all((SCHEMATICS / f"{c}.cdl").exists() for c in ("zapla_dff", "zapla_tmrdff",
                                                               "zapla_maj3", "zapla_setf"))
    return all((PEX / f"{c}.pex.spice").exists() for c in CELLS)


def _fc(q: float) -> str:
    return f"> {QMAX_FC:g} (no upset)" if math.isinf(q) else f"{q:.1f}"


def report(out: Path = REPORT, netlists: str = "extracted", corners=SEU_CORNERS,
           pla: bool = True, tr_ps: float = TR_PS, tf_ps: float = TF_PS) -> bool:
    """Critical charges (dff, one tmrdff copy and its voted Q, the PLA's a and b) and the
    single-copy injection test; writes `out`. True when the single-copy test passes."""
    from zapla.checks.kit import workers
    t_start = time.time()
    check_pulse(0.0, tr_ps, tf_ps)
    jobs = []
    for cell in CELLS:
        for node, judge, phase, d, pol in _flop_cases(cell):
            for c in corners:
                jobs.append(("flop", cell, node, pol, c, d, phase, judge))
    if pla:
        for node, pol, cyc, _ in PLA_CASES:
            for c in corners:
                jobs.append(("pla", node, pol, cyc, c))

    def one(j):
        if j[0] == "flop":
            return flop_qcrit(*j[1:], netlists=netlists, tr_ps=tr_ps, tf_ps=tf_ps)
        return pla_qcrit(*j[1:], netlists=netlists, tr_ps=tr_ps, tf_ps=tf_ps)
    with ThreadPoolExecutor(workers()) as ex:
        rows = list(ex.map(one, jobs))
    single = {c: single_copy(c, netlists, tr_ps=tr_ps, tf_ps=tf_ps) for c in corners}
    single_ok = all(s.ok for v in single.values() for s in v)
    nsim = sum(r.sims for r in rows) + sum(len(v) for v in single.values())
    took = time.time() - t_start

    L = ["# Single-event effects", "",
         f"Written by `make seu` (zapla.char.seu) on the {netlists} netlists"
         + (" (klayout-pex 2.5D RC, build/pex)" if netlists == "extracted" else
            " (independently written schematics/*.cdl)") + ". "
         f"A strike is a double-exponential current I(t) = Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), "
         f"tau rise {tr_ps:g} ps, tau fall {tf_ps:g} ps, injected into the node (for extracted "
         "nets: its drain-diffusion sub-node, nSD for an NMOS strike, pSD for a PMOS one). "
         "Polarity n: charge collected by an NMOS drain, pulls the node down (struck while it is 1); "
         "p: a PMOS drain, pulls it up (struck while it is 0). Critical charge by bisection to 1 % "
         f"or {ABS_TOL_FC:g} fC, searched up to {QMAX_FC:g} fC.", "",
         "## Critical charge", "",
         "Flops: the flop first stores !D, then D (so every copy must change state); after the "
         "edge that stores D, one phase high (the master m1, m2 holds), one phase low (the "
         "slave s1, Q holds); the strike lands 40 % into the phase in which the node holds; upset "
         "when the output sampled at the end of the low phase differs from D. For zapla_tmrdff "
         "copy X0 is struck and judged by its own output q0; the voted output Q is a static gate, "
         "so its row gives the charge at which Q's transient crosses VDD/2 (a SET, not an upset). "
         f"PLA: the critical path of zapla.char.array_bench (condeval driver, {PLA_FREQ:g} MHz), "
         f"strike {PLA_HIT_NS:g} ns into the evaluation; upset when that evaluation's output is "
         "wrong.", "",
         "| cell | node | polarity | stored | phase | corner | critical charge fC | criterion |",
         "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r.cell} | {r.node} | {r.pol} | {r.stored} | {r.phase} | {r.corner} | "
                 f"{_fc(r.qcrit_fc)} | {r.criterion} |")
    L += ["", "PLA cases: " + "; ".join(f"{n} {p} (cycle {c}): {why}" for n, p, c, why in PLA_CASES)
          + "." if pla else "", "",
          "## Single-copy injection", "",
          f"Every storage node (m1, m2, s1, Q) of each copy X0, X1, X2 of zapla_tmrdff, D = 0 and "
          f"1 (so each node is struck with the polarity that can flip it), at "
          f"{', '.join(f'{q:g}' for q in SINGLE_COPY_FC)} fC; voted Q sampled at the end of the "
          "hold (away from the clock edges) must equal D, and every copy must have taken both "
          "edges: each copy's output !D just before the edge that stores D, and D at the end in "
          "the two copies not struck (a copy that has lost its clock is hidden by the vote and "
          "may have powered up holding D; tests/test_faults.py plants one).", "",
          "| corner | strikes | copy output upset | voted Q wrong | a copy missed an edge |",
          "|---|---|---|---|---|"]
    for c, v in single.items():
        L.append(f"| {c} | {len(v)} | {sum(s.copy_flipped for s in v)} | "
                 f"{sum(not s.voted_ok for s in v)} | "
                 f"{sum(not (s.copies_clocked and s.others_held) for s in v)} |")
    L += ["", f"Result: {'PASS' if single_ok else 'FAIL'}: "
          + ("no single-copy strike up to 1 pC flips the voted output, and every copy took "
             "every edge." if single_ok else
             "a single-copy strike flipped the voted output, or a copy missed an edge."), "",
          *_spacing_lines(), *_filter_lines(),
          f"{nsim} simulations on {workers()} workers, {took:.0f} s.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    worst = {}
    for r in rows:
        if math.isfinite(r.qcrit_fc):
            w = worst.setdefault(r.cell, {})
            w[r.corner] = min(w.get(r.corner, math.inf), r.qcrit_fc)
    rec = {"netlists": netlists, "worst_fc": worst, "single_copy_pass": single_ok,
           "simulations": nsim,
           "qcrit_fc": [{"cell": r.cell, "node": r.node, "pol": r.pol, "corner": r.corner,
                         "fc": r.qcrit_fc if math.isfinite(r.qcrit_fc) else None} for r in rows]}
    out.with_suffix(".json").write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    print(f"wrote {out}: {nsim} simulations, {took:.0f} s")
    return single_ok


def _spacing_lines() -> list[str]:
    """Activ gap between neighbouring flop copies of zapla_tmrdff, measured on its layout."""
    from zapla.cells import build
    from zapla.cells.tmr import ORDER, spacing
    gaps = spacing(build("zapla_tmrdff"))
    return ["## Node spacing", "",
            f"zapla_tmrdff is `{' | '.join(ORDER)}`. Gap between the transistor Activ of "
            "neighbouring flop copies (rail tie strips left out), measured on the layout by "
            "zapla.cells.tmr.spacing: " + ", ".join(f"{k} {v:.2f} um" for k, v in gaps.items()) + ".", ""]


def _filter_lines() -> list[str]:
    """The SET filter's width, as zapla.char.setf_bench measured it (reports/setf.md)."""
    f = ROOT / "reports" / "setf.md"
    if not f.exists():
        return ["## SET filter width", "", "Not measured: run `python -m zapla.char.setf_bench`.", ""]
    return f.read_text().strip().splitlines() + [""]


if __name__ == "__main__":
    import sys
    nl = sys.argv[1] if len(sys.argv) > 1 else "extracted"
    sys.exit(0 if report(netlists=nl) else 1)
