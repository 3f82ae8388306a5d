"""Sign-off and characterisation of a built PLA macro (zapla.pla.macro).

signoff:      kit DRC (--no_density) and kit LVS (deep) against the netlist from the personality
characterise: extract the whole macro (klayout-pex 2.5D, from a flattened copy whose subcells'
              labels are dropped: flat extraction lifts every subcell label to a port), then at tt
              and ss clock every input row of the truth table through it in ngspice and compare
              each output with the specification (don't-cares skipped); from the same runs the
              CLK->OUT delays and the energy per cycle; write <name>_<corner>.lib, the specify
              block and the report. Returns the mismatches (empty: the macro is proved).

The bench: CLK high first (pre-charge / pre-discharge), an input row applied PERIOD/4 after each
rising edge (inside the pre-charge), evaluation while CLK is low, the TMR flops take the result
at the next rising edge and OUT is sampled just before the edge after that. Without TMR, OUT is
sampled at the end of the evaluation. The setup (to CLK's fall) and hold (after CLK's rise) in
the Liberty and the specify block are these margins, which the run proves; they are not minima.
"""
import json
import math
import subprocess
from pathlib import Path

import klayout.db as db

from zapla.char import spice
from zapla.char.bench import supplies
from zapla.char.spice import CHECK_CORNERS, CORNERS, CharError
from zapla.checks.kit import KIT_NAME, tool_env, workers
from zapla.checks.pex import KPEX, ExtractionError, subckt_ports
from zapla.pla.verify import table_of

PERIOD = {"typ_1p20V_25C": 5.0, "slow_1p08V_125C": 5.0}   # ns: 200 MHz at both
LOAD = 0.010            # pF on each output
SLEW = 0.05             # ns, CLK and inputs (10-90 % ramp time written into the PWL)
# input rows per ngspice run (runs go in parallel, each starts settled and ends with 2 cycles to
# capture and read the last row): 32 rows take 6/6/38 in 2 runs a corner, 8 % fewer cycles than 16
CHUNK = 32
# A whole macro is 600 to 1300 PSP devices: at the cell benches' settings (reltol 1e-4, 20 ps
# steps, the default sparse solver) 16 rows of 6/6/38 took 374 s. This bench proves a function and
# reads delays to a few ps, so it runs at ngspice's default reltol (1e-3), 50 ps steps between the
# PWL corners, and the KLU solver: 2.7 x faster on the same deck, same verdicts, supply charge
# within 0.3 %.
FAST = ".option reltol=1e-3 klu"


def signoff(m, out: Path) -> dict:
    from zapla.checks.drc import run_drc
    from zapla.checks.lvs import run_lvs
    gds, cdl = out / f"{m.name}.gds", out / f"{m.name}.cdl"
    d = run_drc(gds, m.name, out / "drc")
    lv = run_lvs(gds, cdl, m.name, out / "lvs", deep=True)
    res = {"clean": d.clean and lv.clean, "drc": d.summary(), "lvs": lv.summary()}
    (out / "signoff.json").write_text(json.dumps(res, indent=1))
    from zapla.pla.macro import report
    (out / "report.md").write_text(report(m, signoff=res))
    return res


# --- extraction ------------------------------------------------------------------------------------
def flat_copy(gds: Path, top: str, out: Path) -> Path:
    """The macro flattened, with only its own (top-level) labels: the geometry is unchanged."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() != t.cell_index():
            for li in ly.layer_indexes():
                texts = [s for s in c.shapes(li).each() if s.is_text()]
                for s in texts:
                    c.shapes(li).erase(s)
    t.flatten(-1, True)
    ly.write(str(out))
    return out


def extract_macro(m, out: Path) -> Path:
    gds, cdl = out / f"{m.name}.gds", out / f"{m.name}.cdl"
    flat = flat_copy(gds, m.name, out / f"{m.name}_flat.gds")
    pex = out / f"{m.name}.pex.spice"
    run_dir = out / "kpex"
    env = tool_env()
    # C only (CC): the macro's wires are at most ~100 um of Metal2-4, tens of ohms, and R nodes
    # would double the deck; kpex's 2.5D engine is single-threaded (12 min for 6/6/38 with TMR)
    cmd = [str(KPEX), "extract", "--pdk", KIT_NAME, "--2.5D", "--mode", "CC", "--threads",
           str(workers()), "--gds", str(flat), "--cell", m.name, "--schematic", str(cdl),
           "--out-dir", str(run_dir), "-o", str(pex)]
    run_dir.mkdir(parents=True, exist_ok=True)
    with open(run_dir / "kpex.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not pex.exists():
        raise ExtractionError(f"{m.name}: kpex failed (exit {rc}), see {run_dir / 'kpex.log'}")
    subckt_ports(pex, m.name)
    return pex


# --- the truth-table bench ---------------------------------------------------------------------------
def expected(m) -> list[list[int | None]]:
    """Per input row (row index = the inputs as a binary number, IN0 the most significant bit, as
    zapla.pla.verify numbers minterms), each output: 1, 0 or None (don't care)."""
    t = table_of(m.spec)
    n = m.spec.n_in
    rows = []
    for r in range(1 << n):
        rows.append([None if t.dc[j] >> r & 1 else int(t.on[j] >> r & 1) for j in range(m.spec.n_out)])
    return rows


def _bits(r: int, n: int) -> list[int]:
    return [(r >> (n - 1 - i)) & 1 for i in range(n)]


def _pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def truth_run(m, pex: Path, corner: str, rows: list[int], workdir: Path, tag: str,
              period: float | None = None, setup: float | None = None) -> dict:
    """One ngspice run clocking `rows` through the extracted macro (at `period` ns, else the
    corner's PERIOD). Returns per row the sampled outputs (V), the CLK->OUT crossings and the
    supply energy per cycle."""
    c = CORNERS[corner]
    v, T = c.vdd, period or PERIOD[corner]
    setup = T / 4 if setup is None else setup      # inputs settle this long before CLK falls
    n_in, n_out = len(m.inputs), len(m.outputs)
    ramp = SLEW
    t0 = 1.0                                   # first rising edge
    # cycle k: CLK rises at t0 + kT; seq[k] (k >= 1) is applied `setup` before CLK falls in
    # cycle k - 1. Cycle 0 runs with every input 0 (it settles the flops), so each input that is 1
    # anywhere in the chunk rises at least once: its pin capacitance is measured on that edge
    seq = [0] + rows
    n_cyc = len(seq) + 2
    clk = [(0.0, 0.0)]
    for k in range(n_cyc):
        tr = t0 + k * T
        clk += [(tr - ramp / 2, 0.0), (tr + ramp / 2, v), (tr + T / 2 - ramp / 2, v), (tr + T / 2 + ramp / 2, 0.0)]
    ins = {i: [(0.0, v * _bits(seq[0], n_in)[i])] for i in range(n_in)}
    for k in range(1, len(seq)):
        ta = t0 + (k - 1) * T + T / 2 - setup
        for i in range(n_in):
            old, new = _bits(seq[k - 1], n_in)[i], _bits(seq[k], n_in)[i]
            if old != new:
                ins[i] += [(ta - ramp / 2, v * old), (ta + ramp / 2, v * new)]
    ports = subckt_ports(pex, m.name)
    nodes = {"VDD": "vdd", "VSS": "vss", "CLK": "clk"}
    nodes.update({f"IN{i}": f"in{i}" for i in range(n_in)})
    nodes.update({f"OUT{j}": f"out{j}" for j in range(n_out)})
    lines = [f"* {m.name} truth table {corner} rows {rows[0]}..{rows[-1]}", spice.header(c, pex),
             FAST, supplies(v), _pwl("CLK", "clk", clk)]
    lines += [_pwl(f"IN{i}", f"in{i}", pts) for i, pts in ins.items()]
    lines += [f"X1 {' '.join(nodes[p] for p in ports)} {m.name}"]
    lines += [f"CL{j} out{j} 0 {LOAD}p" for j in range(n_out)]
    t_end = t0 + (n_cyc - 1) * T
    # energy: from the first edge whose row is rows[0] (cycle 1) to the last row's capture
    e_from, e_to = t0 + T, t0 + len(seq) * T
    # pin capacitance: the charge each source gives over its first rising edge (0.5 ns window)
    pin_meas = [("CLK", t0 + T)]
    for i in range(n_in):
        for k in range(1, len(seq)):
            if not _bits(seq[k - 1], n_in)[i] and _bits(seq[k], n_in)[i]:
                pin_meas.append((f"IN{i}", t0 + (k - 1) * T + T / 2 - setup))
                break
    ctl = [".control", "set noaskquit", f"tran 20p {t_end:.4f}n 0 {50 if T <= 5 else 100}p",
           f"meas tran qdd integ i(VDD) from={e_from:.4f}n to={e_to:.4f}n",
           *(f"meas tran q_{n.lower()} integ i(V{n}) from={t - ramp:.4f}n to={t + 0.5:.4f}n"
             for n, t in pin_meas),
           f"wrdata {tag}.dat v(clk) " + " ".join(f"v(out{j})" for j in range(n_out)),
           "quit", ".endc", ".end"]
    what = f"{m.name} {corner} truth table rows {rows[0]}..{rows[-1]}"
    text = spice.run("\n".join(lines + ctl) + "\n", workdir, tag, what)
    ms = dict(spice.measures(text))
    if "qdd" not in ms:
        raise CharError(f"{what}: no supply charge measured")
    data = _read_wrdata(spice.run_dir(workdir, tag) / f"{tag}.dat", 1 + n_out)
    res = {"rows": rows, "samples": [], "crossings": [], "transitions": [],
           "pin_cap": {n: -ms[f"q_{n.lower()}"] / v * 1e12 for n, _ in pin_meas if f"q_{n.lower()}" in ms},
           "energy_pj": -ms["qdd"] * v * 1e12 / len(rows)}     # e_from..e_to: one cycle per row
    for k in range(1, len(seq)):
        # row seq[k] is evaluated in cycle k (applied at t0+(k-1)T+T/4), captured at t0+kT
        t_s = t0 + k * T + (0.45 * T if m.tmr else -0.05 * T)
        res["samples"].append([_at(data, 2 + j, t_s) for j in range(n_out)])   # col 1 is CLK
    if m.tmr:       # CLK->OUT: every output edge after a rising CLK edge, in ns
        for k in range(1, len(seq)):
            te = t0 + k * T
            for j in range(n_out):
                x = _cross(data, 2 + j, v / 2, te, te + T / 2)
                if x is not None:
                    res["crossings"].append((x[1], x[0] - te))
                    a = _cross(data, 2 + j, 0.2 * v if x[1] == "rise" else 0.8 * v, te, te + T / 2)
                    b = _cross(data, 2 + j, 0.8 * v if x[1] == "rise" else 0.2 * v, te, te + T / 2)
                    if a and b:
                        res["transitions"].append((x[1], b[0] - a[0]))
    return res


def _read_wrdata(path: Path, n: int) -> list[list[float]]:
    """wrdata columns: time, value pairs per vector; returns [time] + one column per vector."""
    cols = [[] for _ in range(n + 1)]
    for line in path.read_text().split("\n"):
        f = line.split()
        if len(f) < 2 * n:
            continue
        cols[0].append(float(f[0]) * 1e9)
        for i in range(n):
            cols[i + 1].append(float(f[2 * i + 1]))
    return cols


def _at(data, col: int, t: float) -> float:
    ts = data[0]
    lo, hi = 0, len(ts) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    a, b = ts[lo], ts[hi]
    f = 0 if b == a else (t - a) / (b - a)
    return data[col][lo] + f * (data[col][hi] - data[col][lo])


def _cross(data, col: int, level: float, t1: float, t2: float):
    """The first crossing of `level` in (t1, t2): (time ns, 'rise' or 'fall'), or None."""
    ts, ys = data[0], data[col]
    for i in range(1, len(ts)):
        if ts[i] <= t1 or ts[i - 1] >= t2:
            continue
        if (ys[i - 1] - level) * (ys[i] - level) < 0:
            f = (level - ys[i - 1]) / (ys[i] - ys[i - 1])
            return ts[i - 1] + f * (ts[i] - ts[i - 1]), "rise" if ys[i] > ys[i - 1] else "fall"
    return None


def truth_chunks(m) -> list[list[int]]:
    """Every input row, in CHUNK-row runs."""
    allrows = list(range(1 << m.spec.n_in))
    return [allrows[i:i + CHUNK] for i in range(0, len(allrows), CHUNK)]


def truth_jobs(m, pex: Path, corner: str, workdir: Path, setup: float | None = None) -> list:
    """One callable per chunk; run them anywhere, then pass their results to truth_verdict."""
    return [lambda ck=ck, k=k: truth_run(m, pex, corner, ck, workdir, f"tt_{corner}_{k}", setup=setup)
            for k, ck in enumerate(truth_chunks(m))]


def truth_verdict(m, corner: str, runs: list[dict]) -> dict:
    """Mismatches against the specification, CLK->OUT (worst rise and fall seen, ns) and the
    mean energy per cycle (pJ) from the chunk runs of one corner."""
    v = CORNERS[corner].vdd
    exp = expected(m)
    bad, n = [], 0
    for run in runs:
        for r, got in zip(run["rows"], run["samples"]):
            n += 1
            for j, (g, e) in enumerate(zip(got, exp[r])):
                if e is None:
                    continue
                level = 1 if g > 0.8 * v else 0 if g < 0.2 * v else None
                if level != e:
                    ins = "".join(map(str, _bits(r, m.spec.n_in)))
                    bad.append(f"{corner} inputs {ins}: OUT{j} ({m.outputs[j]}) = {g:.3f} V, want {e}")
    cr = [d for run in runs for d in run["crossings"]]
    rise = max((d for e, d in cr if e == "rise"), default=None)
    fall = max((d for e, d in cr if e == "fall"), default=None)
    energy = sum(r["energy_pj"] * len(r["rows"]) for r in runs) / max(n, 1)
    tr = [d for run in runs for d in run.get("transitions", [])]
    caps = {}
    for run in runs:
        for pin, cap in run.get("pin_cap", {}).items():
            caps[pin] = max(caps.get(pin, 0.0), cap)
    return {"bad": bad, "rows": n, "clk_out": (rise, fall), "energy_pj": energy,
            "transition": (max((d for e, d in tr if e == "rise"), default=None),
                           max((d for e, d in tr if e == "fall"), default=None)),
            "pin_cap": caps, "mhz": 1e3 / PERIOD[corner]}


def truth_table(m, pex: Path, corner: str, workdir: Path) -> dict:
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(workers()) as ex:
        runs = list(ex.map(lambda f: f(), truth_jobs(m, pex, corner, workdir)))
    return truth_verdict(m, corner, runs)


# --- active power ------------------------------------------------------------------------------------
POWER_MHZ = (50, 100, 150, 200)
POWER_ROWS = 8           # the same pseudo-random rows for every macro and frequency


def power_rows(m) -> list[int]:
    import random
    rng = random.Random(7)
    return [rng.randrange(1 << m.spec.n_in) for _ in range(POWER_ROWS)]


def power_jobs(m, pex: Path, corner: str, workdir: Path) -> list:
    """(mhz, callable) per frequency: POWER_ROWS rows clocked through; the callable returns the
    mean supply power in uW over those cycles."""
    rows = power_rows(m)
    return [(f, lambda f=f: truth_run(m, pex, corner, rows, workdir, f"power_{f}", 1e3 / f)["energy_pj"] * f)
            for f in POWER_MHZ]


# --- views from the measurements ----------------------------------------------------------------------
def _cap(t: dict, pin: str) -> float:
    if pin not in t["pin_cap"]:
        raise CharError(f"no rising edge of {pin} in the truth-table runs: its capacitance is unmeasured")
    return t["pin_cap"][pin]


def liberty(m, corner: str, t: dict, area: float) -> str:
    """A block Liberty: scalar CLK->OUT (the worst seen over the truth table at LOAD), the bench's
    proven input margins as setup (to CLK falling) and hold (after CLK rising)."""
    c = CORNERS[corner]
    T = PERIOD[corner]
    rise, fall = t["clk_out"]
    lines = [f"/* {m.name} at {corner}: from zapla.pla.macro_char on the extracted macro; CLK->OUT and",
             f"   OUT transitions are the worst over every truth-table row at {LOAD} pF and {SLEW} ns",
             "   input ramps; pin capacitance is the charge over a rising edge / VDD (the largest seen);",
             "   setup and hold are the margins the truth-table run proves, not minima.",
             "   Generated; do not edit. */",
             f"library ({m.name}_{corner}) {{", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', "  capacitive_load_unit (1, pf);",
             f"  nom_process : 1;", f"  nom_voltage : {c.vdd};", f"  nom_temperature : {c.temp};",
             f"  operating_conditions ({corner}) {{", "    process : 1;", f"    temperature : {c.temp};",
             f"    voltage : {c.vdd};", "  }", f"  default_operating_conditions : {corner};",
             f"  cell ({m.name}) {{", f"    area : {area:.2f};", "    dont_touch : true;",
             "    pin (VDD) { direction : inout; }", "    pin (VSS) { direction : inout; }",
             "    pin (CLK) {", "      direction : input;", "      clock : true;",
             f"      capacitance : {_cap(t, 'CLK'):.4f};", "    }"]
    for i in range(len(m.inputs)):
        lines += [f"    pin (IN{i}) {{", "      direction : input;",
                  f"      capacitance : {_cap(t, f'IN{i}'):.4f};",
                  "      timing () {", '        related_pin : "CLK";', "        timing_type : setup_falling;",
                  f'        rise_constraint (scalar) {{ values ("{T / 4:.4f}"); }}',
                  f'        fall_constraint (scalar) {{ values ("{T / 4:.4f}"); }}', "      }",
                  "      timing () {", '        related_pin : "CLK";', "        timing_type : hold_rising;",
                  f'        rise_constraint (scalar) {{ values ("{T / 4:.4f}"); }}',
                  f'        fall_constraint (scalar) {{ values ("{T / 4:.4f}"); }}', "      }", "    }"]
    for j in range(len(m.outputs)):
        lines += [f"    pin (OUT{j}) {{", "      direction : output;", "      timing () {",
                  '        related_pin : "CLK";', "        timing_type : rising_edge;",
                  f'        cell_rise (scalar) {{ values ("{rise:.4f}"); }}',
                  f'        cell_fall (scalar) {{ values ("{fall:.4f}"); }}',
                  f'        rise_transition (scalar) {{ values ("{t["transition"][0]:.4f}"); }}',
                  f'        fall_transition (scalar) {{ values ("{t["transition"][1]:.4f}"); }}', "      }", "    }"]
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def characterise(m, out: Path, corners=CHECK_CORNERS) -> list[str]:
    pex = extract_macro(m, out)
    timing = {"corners": {c: truth_table(m, pex, c, out / "spice") for c in corners}}
    return write_timing(m, out, timing)


def write_timing(m, out: Path, timing: dict) -> list[str]:
    """From the truth-table verdicts: the mismatches, or (none) the Liberty per corner, the
    Verilog with its specify block and the report."""
    from zapla.pla.macro import areas, macro_verilog, report
    bad = [b for t in timing["corners"].values() for b in t["bad"]]
    for corner, t in timing["corners"].items():
        if m.tmr and None in t["clk_out"]:
            bad.append(f"{corner}: no output edge seen after CLK (every output constant?)")
    (out / "char.json").write_text(json.dumps(timing, indent=1))
    so = out / "signoff.json"
    (out / "report.md").write_text(report(m, timing, json.loads(so.read_text()) if so.exists() else None))
    if bad:
        return bad
    a = areas(m)["total"]
    if m.tmr:
        for corner, t in timing["corners"].items():
            (out / f"{m.name}_{corner}.lib").write_text(liberty(m, corner, t, a))
        first = next(iter(timing["corners"]))
        (out / f"{m.name}.v").write_text(macro_verilog(m, {"clk_out": timing["corners"][first]["clk_out"],
                                                             "setup": PERIOD[first] / 4,
                                                             "hold": PERIOD[first] / 4}))
    return []
