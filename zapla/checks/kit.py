"""Where the kit's tools live and how to call them."""
import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
# the one kit zapla draws, checks and simulates for: its layer map, rules, decks and models
KIT_NAME = "ihp-sg13g2"
KIT = PDK_ROOT / KIT_NAME
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
KIT_STDCELL_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
# The kit's scripts run under the system Python that has klayout, numpy and docopt.
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


class KitError(RuntimeError):
    pass


def kit_dir(name: str = KIT_NAME, root: Path = PDK_ROOT) -> Path:
    """The kit's folder; any other name, or a kit not installed, is refused with the reason."""
    if name != KIT_NAME:
        raise KitError(f"kit {name!r} refused: zapla's layers, rules, cells and benches are drawn "
                       f"for {KIT_NAME} only")
    if not (root / name).is_dir():
        raise KitError(f"{name} not found under PDK_ROOT={root}")
    return root / name


def tool_env() -> dict:
    """Environment for the kit's scripts, kpex and ngspice: PDK names our kit (the machine's
    default is another), one OpenMP thread per run (parallelism is ours, workers())."""
    kit_dir()
    return dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")


def workers() -> int:
    """Parallel tool runs: what this machine gives us, at most 4 (see ../shared/KIT.md)."""
    return max(1, min(4, len(os.sched_getaffinity(0))))


def run_kit(script: Path, args: list[str], log: Path) -> int:
    """Run one of the kit's scripts with PDK set to SG13G2 (the machine default is sky130A).
    No wall-clock limit: a verdict must not depend on the machine's speed, and the deck's runs
    end on their own (klayout's tiling threads are capped by the callers)."""
    env = tool_env()
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = subprocess.run([KIT_PYTHON, str(script), *args], stdout=f, stderr=subprocess.STDOUT,
                           env=env)
    return p.returncode
