"""Parasitic extraction with klayout-pex, 2.5D engine, RC mode.

Why kpex 2.5D and not Magic: kpex's own Magic engine refuses Magic 8.3.629 (it needs 8.3.679, older
Magic double-counts sidewall capacitance, ../shared/KIT.md), while the 2.5D engine runs the kit's
LVS first, so extracted nets carry the schematic's names, and it gives R as well as C in ~5 s a cell.
The extracted subckt's port order is kpex's, not the schematic's: read it from the .SUBCKT line.
"""
import re
import shutil
import subprocess
from pathlib import Path

from zapla.checks.kit import KIT_NAME, tool_env

KPEX = Path(__file__).resolve().parents[2] / ".venv" / "bin" / "kpex"


class ExtractionError(RuntimeError):
    pass


def extract(gds: Path, cdl: Path, top: str, out: Path) -> Path:
    """Extract `top` to `out` (a .pex.spice file); raise naming the cell if kpex fails."""
    run_dir = out.with_name(out.name.replace(".pex.spice", "") + "_kpex")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env = tool_env()
    cmd = [str(KPEX), "extract", "--pdk", KIT_NAME, "--2.5D", "--mode", "RC", "--threads", "1",
           "--gds", str(gds), "--cell", top, "--schematic", str(cdl), "--out-dir", str(run_dir),
           "-o", str(out)]
    with open(run_dir / "kpex.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not out.exists():
        raise ExtractionError(f"{top}: kpex failed (exit {rc}), see {run_dir / 'kpex.log'}")
    subckt_ports(out, top)   # an extraction without the cell's subckt is a failure too
    return out


def subckt_ports(netlist: Path, top: str) -> list[str]:
    """Port order of `.SUBCKT top ...` in an extracted netlist (continuation lines included)."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(top)}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise ExtractionError(f"{top}: no .SUBCKT {top} in {netlist}")
    return m.group(1).replace("\n+", " ").split()
