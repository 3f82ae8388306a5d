"""Kit LVS (run_lvs.py) with the verdict read from the .lvsdb cross-reference.

run_lvs.py exits 0 on a mismatch (../shared/KIT.md), so its exit code is ignored. Every circuit,
net, pin and device pair of the cross-reference must be a plain Match: MatchWithWarning (a wrong
W, say) fails like a mismatch. KLayout pairs a schematic pin with nothing, "Match", when the layout
lacks that port, and a port net with an unnamed layout net: both count as failures here, and the
deck's own verdict must agree: its "Status | PASS" line with the Outcome line saying the netlists
match (the kit's script also prints Status PASS when KLayout stopped before comparing: its
outcome "completed (no explicit PASS/FAIL signature found)" contains the word PASS). A run that
leaves no lvsdb fails naming the log's first error.

MOS W and L tolerance. The deck sets none for the MOS devices (grep of the kit's lvs/ folder for
EqualDeviceParameters, tolerance and equal_parameters finds only the inductor's 5 % and the
diode's 1 % in rule_decks/custom_devices.lvs), so KLayout's default compare applies: in its
dbDeviceClass.cc (read in a public copy of the source, not the installed build)
default_relative_tolerance = 1e-6 of the two values' mean, no absolute part, which these
measurements agree with. Measured with run_lvs on zapla_inv_1's GDS, the cell as the top,
against copies of its schematic with only MN0's W=0.74u / L=0.13u changed (KLayout 0.30.8 under
the kit's run_lvs.py): W 0.740000001, 0.7400001, 0.7400005, 0.7400007 and 0.7399995 um match,
and so do W=740n, W=0.740u and L=130n (the same values written otherwise); W 0.7400008,
0.740001, 0.739999, 0.745 and 0.735 um fail, and L 0.1300001 um matches while 0.1300002,
0.130001 and 0.135 um fail, each failure a NoMatch circuit with MN0's device pair a
MatchWithWarning. The edge lies where 1e-6 of the mean puts it: 7.4e-7 um on W 0.74 (between
7e-7 and 8e-7) and 1.3e-7 um on L 0.13 (between 1e-7 and 2e-7). One drawing grid step (0.005 um)
is about 6800 times W's tolerance. tests/test_lvs_edges.py runs both kinds of copy through the
library's LVS step (zapla.library.lvs_cell): a grid step off and just past the edge (W by
8e-7, L by 1.4e-7 um) fail, just inside it (W by 7e-7, L by 1.2e-7 um) pass.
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
        if not self.db and not self.problems:
            return "no lvsdb"
        return "match" if self.clean else "; ".join(self.problems[:4])


def _name(obj) -> str:
    return obj.name if obj is not None and obj.name else "-"


def _pin(p) -> str:
    return p.name() if p is not None else "-"


def deck_status(log: Path) -> str:
    """The deck's verdict: its Status word, and PASS only when its Outcome line says the netlists
    match (see the module's docstring)."""
    text = log.read_text(errors="replace") if log.exists() else ""
    m = re.search(r"\|\s*Status\s*\|\s*(\w+)", text)
    if not m:
        return "none"
    out = re.search(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$", text, re.M)
    if m.group(1) == "PASS" and not (out and "PASS (netlists match)" in out.group(1)):
        return f"PASS without a match (outcome: {out.group(1) if out else 'none'})"
    return m.group(1)


def first_error(log: Path) -> str:
    for line in (log.read_text(errors="replace") if log.exists() else "").splitlines():
        if "ERROR:" in line or "ERROR :" in line:
            return line.split("ERROR", 1)[1].lstrip(" :|")
    return ""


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
    else:
        err = first_error(run_dir / "run.log")
        res.problems.append("no lvsdb" + (f": {err}" if err else ""))
    status = deck_status(run_dir / "run.log")
    if status != "PASS":
        res.problems.append(f"deck status {status}")
    return res
