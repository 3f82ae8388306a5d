"""ngspice with the kit's models: corners, decks around an extracted cell, measurement parsing."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zapla.checks.kit import KIT, tool_env
from zapla.checks.pex import subckt_ports

MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"


@dataclass(frozen=True)
class Corner:
    name: str      # the kit's Liberty corner name
    models: str    # section of cornerMOSlv.lib
    vdd: float
    temp: float


CORNERS = {c.name: c for c in [
    Corner("typ_1p20V_25C", "mos_tt", 1.20, 25),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40),
]}
# functional checks run at these two (specification 3.7: typical and slow)
CHECK_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


class CharError(RuntimeError):
    """A simulation or measurement failed; the message names cell, corner and point."""


def header(corner: Corner, netlist: Path) -> str:
    return (f".lib {MODELS} {corner.models}\n.include {Path(netlist).resolve()}\n.temp {corner.temp}\n"
            f".option reltol=1e-4\n")


def instance(netlist: Path, cell: str, nodes: dict[str, str], name: str = "X1") -> str:
    """An instance line in the extracted subckt's own port order; every port must be mapped."""
    ports = subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise CharError(f"{cell}: extracted ports {missing} have no node in the bench")
    return f"{name} {' '.join(nodes[p] for p in ports)} {cell}\n"


def run_dir(workdir: Path, tag: str) -> Path:
    """The folder of one run: its deck, log, .spiceinit and whatever the deck writes (wrdata).
    One folder per run, so parallel workers never share a file."""
    return workdir / tag


def run(deck: str, workdir: Path, tag: str, what: str) -> str:
    """Run one deck in batch mode in run_dir(workdir, tag); return the console text. `what`
    names cell/corner/point."""
    rd = run_dir(workdir, tag)
    rd.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit (OSDI models, source path), and one thread per ngspice: its OpenMP
    # default takes every core, and parallel runs on 2 cores then spin against each other (a 0.7 s
    # deck took 6 minutes).
    (rd / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    sp = rd / f"{tag}.sp"
    sp.write_text(deck)
    env = tool_env()
    # No wall-clock limit (a verdict must not depend on the machine's speed): ngspice bounds a run
    # by counts, ITL1 / ITL4 Newton iterations per operating point / time step (defaults 100 / 10)
    # and a step cut below its minimum aborts with "timestep too small", which is caught below.
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=rd, env=env, capture_output=True,
                       text=True)
    out = p.stdout + p.stderr
    (rd / f"{tag}.log").write_text(out)
    bad = failure(p.returncode, p.stdout, p.stderr)
    if bad:
        raise CharError(f"{what}: ngspice failed ({bad}), see {rd / (tag + '.log')}")
    return out


FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|doAnalyses: .*failed|"
                   r"Error on line)", re.I)
SINGULAR = re.compile(r"singular matrix", re.I)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def failure(returncode: int, stdout: str, stderr: str) -> str | None:
    """Why an ngspice run failed, or None. A non-zero exit, an abort (a time step cut below its
    minimum, an analysis that failed, a deck line it cannot read) fails. So does a singular
    matrix, unless it was met while ngspice looked for the operating point and a gmin or source
    stepping completed after it in the same stream: ngspice's first Newton solve from all nodes at
    0 V meets one in circuits that hold state (a latch's loop), and the stepping then finds the
    operating point. A node with no DC path at all is refused before simulating
    (zapla.checks.pex.floating_nets)."""
    if returncode != 0:
        return f"exit {returncode}"
    for text in (stdout, stderr):
        m = FATAL.search(text)
        if m:
            return m.group(1)
        sing = [x.end() for x in SINGULAR.finditer(text)]
        done = [x.end() for x in RECOVERED.finditer(text)]
        if sing and (not done or sing[-1] > done[-1]):
            return "singular matrix"
    return None


MEAS = re.compile(r"^([-\w().#]+)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(text: str) -> list[tuple[str, float]]:
    """Every `name = value` line ngspice printed, in order (control-mode meas and print)."""
    return [(m.group(1).lower(), float(m.group(2))) for m in MEAS.finditer(text)]


def blocks(text: str, marker: str = "POINT") -> list[dict[str, float]]:
    """Split the measures into the blocks that `echo POINT k` lines open."""
    out, cur = [], None
    for line in text.splitlines():
        if line.startswith(marker):
            cur = {}
            out.append(cur)
            continue
        m = MEAS.match(line)
        if m and cur is not None:
            cur[m.group(1).lower()] = float(m.group(2))
    return out


def require(values: dict, names, what: str) -> None:
    missing = [n for n in names if n not in values]
    if missing:
        raise CharError(f"{what}: no result for {', '.join(missing)} (no crossing?)")
