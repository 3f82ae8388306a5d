"""Kit LVS (run_lvs.py) with the verdict read from the .lvsdb cross-reference.

run_lvs.py exits 0 on a mismatch (../shared/KIT.md), so its exit code is ignored. Every circuit,
net, pin and device pair of the cross-reference must be a plain Match: MatchWithWarning (a wrong
W, say) fails like a mismatch. KLayout pairs a schematic pin with nothing, "Match", when the layout
lacks that port, and a port net with an unnamed layout net: both count as failures here, and the
deck's own "Status | PASS" line (its strict port check) must agree.
"""
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zapla.checks.kit import RUN_LVS, run_kit

MATCH = db.NetlistCrossReference.Match


@dataclass
class LvsResult:
    top: str
    problems: list = field(default_factory=list)
    db: str = ""

    @property
    def clean(self) -> bool:
        return bool(self.db) and not self.problems

    def summary(self) -> str:
        if not self.db:
            return "no lvsdb"
        return "match" if not self.problems else "; ".join(self.problems[:4])


def _name(obj) -> str:
    return obj.name if obj is not None and obj.name else "-"


def _pin(p) -> str:
    return p.name() if p is not None else "-"


def deck_status(log: Path) -> str:
    m = re.search(r"\|\s*Status\s*\|\s*(\w+)", log.read_text(errors="replace")) if log.exists() else None
    return m.group(1) if m else "none"


def read_lvsdb(path: Path) -> list[str]:
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return ["no cross-reference in lvsdb"]
    problems = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        problems.append("no circuit compared")
    for cp in pairs:
        c = f"{_name(cp.first())}/{_name(cp.second())}"
        for p in xref.each_pin_pair(cp):
            if p.first() is None or p.second() is None:
                problems.append(f"pin {_pin(p.first())}/{_pin(p.second())}: missing in "
                                f"{'layout' if p.first() is None else 'schematic'}")
        for p in xref.each_net_pair(cp):
            a, b = p.first(), p.second()
            if a is not None and b is not None and b.pin_count() and a.name.upper() != b.name.upper():
                problems.append(f"port net {b.name} matched to layout net {a.name}")
        if cp.status() != MATCH:
            problems.append(f"circuit {c}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair), ("pin", xref.each_pin_pair),
                         ("device", xref.each_device_pair)):
            for p in it(cp):
                if p.status() != MATCH:
                    problems.append(f"{kind} {_name(p.first())}/{_name(p.second())}: {p.status()}")
    return problems


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, deep: bool = False) -> LvsResult:
    """deep: the kit's hierarchical mode, for blocks of cells. Flat mode lifts every label of
    every subcell to the top, where each becomes a port the schematic does not have."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    run_kit(RUN_LVS, [f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
                      f"--run_dir={run_dir}", *(["--run_mode=deep"] if deep else [])],
            run_dir / "run.log")
    dbs = sorted(run_dir.glob("*.lvsdb"))
    res = LvsResult(top)
    if dbs:
        res.db = str(dbs[0])
        res.problems = read_lvsdb(dbs[0])
    status = deck_status(run_dir / "run.log")
    if status != "PASS":
        res.problems.append(f"deck status {status}")
    return res
