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
from pathlib import Path

from zapla.checks.pex import graph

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


def netlist_sha256(netlist: Path) -> str:
    """The extracted netlist as a graph (zapla.checks.pex.graph), whatever kpex's order and
    numbering: the sha256 of its sorted element and node labels. Comment lines (kpex dates its
    header) are not read."""
    g = graph(Path(netlist).read_text(), str(netlist))
    return hashlib.sha256("\n".join([*g.head, *sorted(g.labels), *sorted(g.nets.values())]).encode()).hexdigest()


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
