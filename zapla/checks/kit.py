"""Where the kit's tools live and how to call them."""
import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
KIT_STDCELL_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
# The kit's scripts run under the system Python that has klayout, numpy and docopt.
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def workers() -> int:
    """Parallel tool runs: what this machine gives us, at most 4 (see ../shared/KIT.md)."""
    return max(1, min(4, len(os.sched_getaffinity(0))))


def run_kit(script: Path, args: list[str], log: Path, timeout: int = 1800) -> int:
    """Run one of the kit's scripts with PDK set to SG13G2 (the machine default is sky130A)."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = subprocess.run([KIT_PYTHON, str(script), *args], stdout=f, stderr=subprocess.STDOUT,
                           env=env, timeout=timeout)
    return p.returncode
