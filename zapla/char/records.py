"""Characterisation records: lib/char/<cell>_<corner>.json, committed, one per cell and corner.

A record holds a cell's simulated tables at one corner (arcs, CLK->Q, constraints, leakage and the
grid they were taken on) and the key of what they were simulated on: the sha256 of the cell's GDS,
of its extracted netlist, and the benches' version. `make char-full` re-simulates every table and
rewrites the records; `make char` (in `make test`) rebuilds and re-extracts every cell, refuses a
record whose key is not the rebuilt cell's, and takes the tables from the records once a point off
their grid re-simulates within tolerance (zapla.char.run). Verdicts (functional, tie, rail) are
never recorded: they are simulated on every run.
"""
import hashlib
import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORDS = ROOT / "lib" / "char"
# Raise when a bench's deck, thresholds, stimulus or measurement changes (zapla.char.bench,
# seqbench, spice): every record then asks to be re-simulated.
BENCH_VERSION = 1
REFRESH = "make char-full"
# what a record holds besides its key; a cell kind's record has the ones it is simulated for
TABLES = ("arcs", "clkq", "constraints", "leakage", "grid")
KEY = ("gds_sha256", "netlist_sha256", "bench")
DIGITS = 6     # significant digits kept: the Liberty prints 4


def _rounded(x):
    if isinstance(x, float):
        return float(f"{x:.{DIGITS}g}")
    if isinstance(x, dict):
        return {k: _rounded(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_rounded(v) for v in x]
    return x


class RecordError(RuntimeError):
    """A record missing, without its key, or of another layout, netlist or bench: the message
    names the cell, the corner and the command that refreshes it."""


def path(cell: str, corner: str, root: Path = RECORDS) -> Path:
    return root / f"{cell}_{corner}.json"


def gds_sha256(gds: Path) -> str:
    """The GDS as written (zapla writes no timestamps into it, so the same layout hashes alike)."""
    return hashlib.sha256(Path(gds).read_bytes()).hexdigest()


# kpex's element order, the numbers of its unnamed nets ("\$5") and sub-nodes ("VSS.$2.Metal1",
# "A.P1.GatPoly"), and which node of a net carries the bare name follow KLayout's memory layout:
# the same cell extracts in another order when one environment variable is added. The key reads
# the netlist as a graph instead, each node known by its net's name ("$" for an unnamed net).
_NUMBERED = re.compile(r"^\\?\$\d+$")
ROUNDS = 4          # label refinements: enough to tell every element by its neighbourhood


def _h(*parts: str) -> str:
    return hashlib.sha256("\x1f".join(parts).encode()).hexdigest()[:20]


def netlist_sha256(netlist: Path) -> str:
    """The extracted netlist as a graph, whatever kpex's order and numbering: each element labelled
    by its kind, model and values, each node by its net's name, then ROUNDS times every label refined by its neighbours' (a device's by terminal
    position); the sha256 of the sorted labels. Comment lines (kpex dates its header) are not read."""
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    head, elems = [], []           # elems: (label, nets, ordered)
    for line in lines:
        t = line.split()
        kind = t[0][0].upper()
        if t[0].upper() == ".SUBCKT":
            head = [t[1], *sorted(t[2:])]
        elif kind == "X":
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            elems.append((f"X {t[k - 1]} {' '.join(sorted(t[k:]))}", t[1:k - 1], True))
        elif kind in "RC":
            elems.append((f"{kind} {t[3]}", t[1:3], False))
        elif t[0].upper() != ".ENDS":
            raise ValueError(f"{netlist}: cannot read {line[:60]!r}")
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
    return hashlib.sha256("\n".join([*head, *sorted(label), *sorted(net.values())]).encode()).hexdigest()


def layout_key(gds: Path, netlist: Path) -> dict:
    return {"gds_sha256": gds_sha256(gds), "netlist_sha256": netlist_sha256(netlist),
            "bench": BENCH_VERSION}


def write(cell: str, corner: str, data: dict, key: dict, root: Path = RECORDS) -> Path:
    """The tables of `data` under `key`; whole or not at all."""
    rec = {k: _rounded(data[k]) for k in TABLES if k in data}
    rec.update(cell=cell, corner=corner, key=key)
    p = path(cell, corner, root)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(p.name + ".part")
    try:
        tmp.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
        tmp.replace(p)
    finally:
        tmp.unlink(missing_ok=True)
    return p


def read(cell: str, corner: str, key: dict, root: Path = RECORDS) -> dict:
    """The record of `cell` at `corner`, once its key equals `key` (the rebuilt cell's)."""
    p = path(cell, corner, root)
    where = f"{cell} {corner}: record {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}"
    if not p.exists():
        raise RecordError(f"{where} missing: re-characterise: {REFRESH}")
    try:
        rec = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise RecordError(f"{where} unreadable ({e}): re-characterise: {REFRESH}") from None
    got = rec.get("key") if isinstance(rec, dict) else None
    if not isinstance(got, dict) or any(k not in got for k in KEY):
        raise RecordError(f"{where} has no layout key ({', '.join(KEY)}): re-characterise: {REFRESH}")
    if rec.get("cell") != cell or rec.get("corner") != corner:
        raise RecordError(f"{where} is of {rec.get('cell')} {rec.get('corner')}: re-characterise: "
                          f"{REFRESH}")
    why = {"gds_sha256": "the GDS differs from the rebuilt cell's",
           "netlist_sha256": "the extracted netlist differs from the rebuilt cell's",
           "bench": f"simulated by bench version {got['bench']}, not {key['bench']}"}
    bad = [why[k] for k in KEY if got[k] != key[k]]
    if bad:
        raise RecordError(f"{where}: {'; '.join(bad)}: re-characterise: {REFRESH}")
    return {k: rec[k] for k in TABLES if k in rec}
