"""Kit DRC (run_drc.py --no_density) with the verdict read from the *_full.lyrdb result database.

The console line "Number of DRC errors" counts only the maximal table (../shared/KIT.md), so every
item of every category in the database counts, and the exit code must agree.
"""
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from zapla.checks.kit import RUN_DRC, run_kit


@dataclass
class DrcResult:
    top: str
    items: Counter = field(default_factory=Counter)
    exit_code: int = 0
    db: str = ""

    @property
    def clean(self) -> bool:
        return self.exit_code == 0 and sum(self.items.values()) == 0 and bool(self.db)

    def summary(self) -> str:
        if not self.db:
            return "no result database"
        if not self.items:
            return "0 items" if self.exit_code == 0 else f"exit {self.exit_code}, 0 items in db"
        return ", ".join(f"{k} x{v}" for k, v in sorted(self.items.items()))


def read_lyrdb(path: Path) -> Counter:
    counts: Counter = Counter()
    for item in ET.parse(path).getroot().iter("item"):
        cat = item.findtext("category", "?").strip("'")
        counts[cat] += 1
    return counts


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    rc = run_kit(RUN_DRC, [f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
                           "--no_density"], run_dir / "run.log")
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    res = DrcResult(top, exit_code=rc)
    if dbs:
        res.db = str(dbs[0])
        res.items = read_lyrdb(dbs[0])
    return res
