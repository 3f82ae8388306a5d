"""Parasitic extraction with klayout-pex, 2.5D engine, RC mode.

Why kpex 2.5D and not Magic: kpex's own Magic engine refuses Magic 8.3.629 (it needs 8.3.679, older
Magic double-counts sidewall capacitance, ../shared/KIT.md), while the 2.5D engine runs the kit's
LVS first, so extracted nets carry the schematic's names, and it gives R as well as C in ~5 s a cell.
The extracted subckt's port order is kpex's, not the schematic's: read it from the .SUBCKT line.
"""
import hashlib
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zapla.checks.kit import KIT_NAME, tool_env

KPEX = Path(__file__).resolve().parents[2] / ".venv" / "bin" / "kpex"


class ExtractionError(RuntimeError):
    pass


def extract(gds: Path, cdl: Path, top: str, out: Path, mode: str = "RC") -> Path:
    """Extract `top` to `out` (a .pex.spice file); raise naming the cell if kpex fails. mode
    "CC" (capacitance only) for layouts whose devices reach a supply only through an Activ
    strip, which kpex's RC mode does not model (it then finds a source off its net's resistor
    network and refuses the netlist): the driver column and the planes' strips."""
    if mode not in ("RC", "CC"):
        raise ExtractionError(f"{top}: unknown extraction mode {mode!r}: RC or CC")
    run_dir = out.with_name(out.name.replace(".pex.spice", "") + "_kpex")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env = tool_env()
    cmd = [str(KPEX), "extract", "--pdk", KIT_NAME, "--2.5D", "--mode", mode, "--threads", "1",
           "--gds", str(gds), "--cell", top, "--schematic", str(cdl), "--out-dir", str(run_dir),
           "-o", str(out)]
    with open(run_dir / "kpex.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not out.exists():
        raise ExtractionError(f"{top}: kpex failed (exit {rc}), see {run_dir / 'kpex.log'}")
    subckt_ports(out, top)   # an extraction without the cell's subckt is a failure too
    canonical_order(out)
    return out


# kpex's element order, the numbers of its unnamed nets ("\$5") and sub-nodes ("VSS.$2.Metal1",
# "A.P1.GatPoly"), and which node of a net carries the bare name follow KLayout's memory layout:
# the same cell extracts in another order when one environment variable is added, and ngspice,
# which numbers nodes as they appear, then gives results a few 1e-4 apart (zapla_tmrdff's
# energies). So the netlist is read as a graph, each node known by its net's name ("$" for an
# unnamed net), and written in an order that follows from the graph alone.
_NUMBERED = re.compile(r"^\\?\$\d+$")
ROUNDS = 4          # label refinements: enough to tell every element by its neighbourhood


def _h(*parts: str) -> str:
    return hashlib.sha256("\x1f".join(parts).encode()).hexdigest()[:20]


@dataclass
class Graph:
    head: list        # subckt name and its ports, sorted
    lines: list       # element lines, continuations joined
    labels: list      # per element: its label after ROUNDS refinements
    nets: dict        # node -> its label after ROUNDS refinements


def _lines(text: str) -> list[str]:
    """A netlist's lines with continuations ("+") joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def graph(text: str, what: str = "netlist") -> Graph:
    """Each element labelled by its kind, model and values, each node by its net's name, then
    ROUNDS times every label refined by its neighbours' (a device's by terminal position)."""
    lines = _lines(text)
    head, elems, body = [], [], []           # elems: (label, nets, ordered)
    for line in lines:
        t = line.split()
        kind = t[0][0].upper()
        if t[0].upper() == ".SUBCKT":
            head = [t[1], *sorted(t[2:])]
        elif kind == "X":
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            elems.append((f"X {t[k - 1]} {' '.join(sorted(t[k:]))}", t[1:k - 1], True))
            body.append(line)
        elif kind in "RC":
            elems.append((f"{kind} {t[3]}", t[1:3], False))
            body.append(line)
        elif t[0].upper() != ".ENDS":
            raise ExtractionError(f"{what}: cannot read {line[:60]!r}")
    net = {n: _NUMBERED.sub("$", n.split(".")[0]) for _, nets, _ in elems for n in nets}
    label = [e[0] for e in elems]
    for _ in range(ROUNDS):
        label = [_h(lab, *(net[n] for n in nets) if ordered else sorted(net[n] for n in nets))
                 for lab, (_, nets, ordered) in zip(label, elems)]
        touch = {n: [] for n in net}
        for lab, (_, nets, ordered) in zip(label, elems):
            for i, n in enumerate(nets):
                touch[n].append(f"{lab}@{i if ordered else '-'}")
        net = {n: _h(net[n], *sorted(touch[n])) for n in net}
    return Graph(head, body, label, net)


def canonical_order(netlist: Path) -> None:
    """Rewrite an extracted netlist with its ports sorted and its elements in the order of their
    graph labels (kpex's names kept, its comment header kept): the same layout then gives the
    same file, whatever order kpex wrote."""
    text = Path(netlist).read_text()
    g = graph(text, str(netlist))
    comments = [l for l in text.splitlines() if l.startswith("*")]
    lines = []
    for line in g.lines:          # a resistor's or capacitor's two nodes in the order of their labels
        t = line.split()
        if t[0][0].upper() in "RC":
            t[1:3] = sorted(t[1:3], key=lambda n: g.nets[n])
        lines.append(" ".join(t))
    order = sorted(range(len(lines)), key=lambda i: (g.labels[i], lines[i]))
    out = [*comments, "", f".SUBCKT {' '.join(g.head)}", *(lines[i] for i in order), ".ENDS", ""]
    tmp = Path(netlist).with_suffix(".canonical.part")
    tmp.write_text("\n".join(out))
    tmp.replace(netlist)


def subckt_ports(netlist: Path, top: str) -> list[str]:
    """Port order of `.SUBCKT top ...` in an extracted netlist (continuation lines included)."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(top)}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise ExtractionError(f"{top}: no .SUBCKT {top} in {netlist}")
    return m.group(1).replace("\n+", " ").split()


def floating_nets(netlist: Path, top: str) -> list[str]:
    """Nets of `top` with no DC path to any of its ports: each net joined to the nets across a
    device's channel (drain to source) and across every resistor; a group that holds no port is
    held only by leakage, so a simulator's operating point there is a guess (ngspice then warns of
    a singular matrix). Gates and capacitors carry no DC current and join nothing. Sorted names;
    empty when every net reaches a port."""
    ports = set(subckt_ports(netlist, top))
    lines = _lines(Path(netlist).read_text())
    up: dict[str, str] = {}

    def find(n: str) -> str:
        up.setdefault(n, n)
        while up[n] != n:
            up[n] = up[up[n]]
            n = up[n]
        return n

    for line in lines:
        t = line.split()
        kind = t[0][0].upper()
        if t[0].startswith("."):
            continue
        if kind == "X":
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            nets = t[1:k - 1]            # kpex's MOS: drain gate source bulk, then the model
            if len(nets) != 4:
                raise ExtractionError(f"{netlist}: cannot read the device line {line[:60]!r}")
            d, g, s, b = nets
            find(g), find(b)
            up[find(d)] = find(s)
        elif kind == "R":
            up[find(t[1])] = find(t[2])
        elif kind == "C":
            find(t[1]), find(t[2])
    held = {find(p) for p in ports if p in up}
    return sorted(n for n in up if find(n) not in held and n != "0")
