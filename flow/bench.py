"""Speed benchmarks (make bench): their figures enter the list (zapla/figures.py), and no test
times anything. Writes reports/bench.md and reports/bench.json (committed: a verdict must not
depend on how fast the CI machine is, so CI reads the record instead of timing itself).

    .venv/bin/python flow/bench.py

- generation: `zapla build` of tests/cases/ess6x6_38.pla with TMR outputs (minimise, verify,
  tile, GDS, CDL, LEF, Verilog, PNG) in this process, wall and CPU seconds;
- minimiser: the 10-input 4-output functions of zapla.pla.bench (cmp5, rand10x4s1), CPU seconds;
- characterisation: ngspice CPU per simulated point, zapla_inv_1's 7 x 7 table at typ (needs
  build/pex from `make pex`);
- block: `flow/run_block.py` pinned to two CPUs (as taskset -c would), wall minutes, into
  build/bench/block (reports/block.md is left to `make block`).
"""
import json
import os
import platform
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:          # run as a script by make
    sys.path.insert(0, str(ROOT))

RECORD = ROOT / "reports" / "bench.json"
REPORT = ROOT / "reports" / "bench.md"
GEN_CASE = ROOT / "tests" / "cases" / "ess6x6_38.pla"
BLOCK_CPUS = 2


def generation() -> dict:
    from zapla.pla import macro as M
    with tempfile.TemporaryDirectory() as d:
        t, w = time.process_time(), time.perf_counter()
        M.build(GEN_CASE, Path(d) / "out")
        return {"generation_6x6x38_s": round(time.perf_counter() - w, 2),
                "generation_6x6x38_cpu_s": round(time.process_time() - t, 2)}


def minimiser() -> dict:
    from zapla.pla import bench as B
    from zapla.pla.minimise import minimise
    out = {}
    for p in (B.comparator(5), B.random_sparse(10, 4, 40, seed=1, dc_cubes=8)):
        t = time.process_time()
        minimise(p)
        out[p.file] = round(time.process_time() - t, 3)
    return {"minimise_10x4_cpu_s": out, "minimise_10x4_s": max(out.values())}


def characterisation() -> dict:
    from zapla.cells import INFO
    from zapla.char import bench as CB
    from zapla.char.run import pex_path
    from zapla.char.spice import CORNERS
    cell, corner = "zapla_inv_1", CORNERS["typ_1p20V_25C"]
    arc = CB.arcs(INFO[cell])[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryDirectory() as d:
        for s in CB.SLEWS:
            CB.timing_slew(cell, INFO[cell], corner, arc, s, pex_path(cell), Path(d))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    points = len(CB.SLEWS) * len(CB.LOADS)
    return {"char_points": points, "char_cpu_s": round(cpu, 2),
            "char_cpu_per_point_s": round(cpu / points, 3)}


def block() -> dict:
    cpus = sorted(os.sched_getaffinity(0))[:BLOCK_CPUS]
    if len(cpus) < BLOCK_CPUS:
        raise SystemExit(f"bench: the block benchmark needs {BLOCK_CPUS} CPUs, this process has {len(cpus)}")
    out = ROOT / "build" / "bench" / "block"
    w = time.perf_counter()
    p = subprocess.run([sys.executable, str(ROOT / "flow" / "run_block.py"), "--out", str(out),
                        "--no-report"], cwd=ROOT, stdout=subprocess.DEVNULL,
                       preexec_fn=lambda: os.sched_setaffinity(0, cpus))
    wall = time.perf_counter() - w
    if p.returncode != 0:
        raise SystemExit(f"bench: flow/run_block.py failed (exit {p.returncode}); see {out}")
    return {"block_2cores_min": round(wall / 60, 2), "block_cpus": cpus}


def main() -> int:
    rec = {"machine": {"cpu": _cpu_model(), "cores": os.cpu_count(), "python": platform.python_version()}}
    for step in (generation, minimiser, characterisation, block):
        rec.update(step())
        print(f"  {step.__name__}: done", flush=True)
    RECORD.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    m = rec["minimise_10x4_cpu_s"]
    REPORT.write_text("\n".join([
        "# zapla benchmarks", "",
        "Written by `make bench` (flow/bench.py); the figures list (reports/figures.md) reads "
        "reports/bench.json. Measured on " + f"{rec['machine']['cpu']}, {rec['machine']['cores']} "
        "cores, one run; nothing else ran beside it.", "",
        "| benchmark | measured |", "|---|---|",
        f"| `zapla build` of ess6x6_38.pla with TMR (GDS, CDL, LEF, Verilog, PNG) | "
        f"{rec['generation_6x6x38_s']} s wall, {rec['generation_6x6x38_cpu_s']} s CPU |",
        f"| minimiser, 10 inputs 4 outputs | " + ", ".join(f"{k} {v} s" for k, v in m.items()) + " CPU |",
        f"| characterisation, zapla_inv_1 7 x 7 at typ | {rec['char_cpu_per_point_s']} s ngspice CPU "
        f"per point ({rec['char_points']} points, {rec['char_cpu_s']} s) |",
        f"| `flow/run_block.py` on {BLOCK_CPUS} CPUs | {rec['block_2cores_min']} min wall |", ""]))
    print(f"wrote {REPORT.relative_to(ROOT)}, {RECORD.relative_to(ROOT)}")
    return 0


def _cpu_model() -> str:
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    return platform.processor() or "unknown"


if __name__ == "__main__":
    sys.exit(main())
