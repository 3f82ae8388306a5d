"""Sign-off and characterisation of a built PLA macro (zapla.pla.macro).

signoff:      kit DRC (--no_density) and kit LVS (deep) against the netlist from the personality
characterise: extract the whole macro (klayout-pex 2.5D, from a flattened copy whose subcells'
              labels are dropped: flat extraction lifts every subcell label to a port), refuse a
              net with no DC path to a port, then at tt and ss clock every input row of the truth
              table through it in ngspice and compare each output with the specification
              (don't-cares skipped); from the same runs the CLK->OUT delays and the energy per
              cycle; write <name>_<corner>.lib, the specify block and the report. Returns the
              failures, each naming its corner (empty: the macro is proved).

The bench: CLK high from the start (pre-charge / pre-discharge, where the operating point is
found), an input row applied PERIOD/4 before each falling edge (inside the pre-charge),
evaluation while CLK is low, the TMR flops take the result at the next rising edge and OUT is
sampled just before the edge after that. Without TMR, OUT is sampled at the end of the
evaluation. Each run starts and ends on row 0, so every output that changes anywhere in the run
rises and falls. The setup (to CLK's fall) and hold (after CLK's rise) in the Liberty and the
specify block are these margins, which the run proves; they are not minima.
"""
import json
import math
import subprocess
from pathlib import Path

from zapla.char import spice
from zapla.char.bench import supplies
from zapla.char.spice import CHECK_CORNERS, CORNERS, CharError
from zapla.checks.kit import KIT_NAME, tool_env, workers
from zapla.checks.pex import KPEX, ExtractionError, floating_nets, subckt_ports
from zapla.pla.personality import write_whole
from zapla.pla.verify import cube_set, literal_masks, table_of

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
def extract_macro(m, out: Path) -> Path:
    gds, cdl = out / f"{m.name}.gds", out / f"{m.name}.cdl"
    from zapla.char.array_pex import flat_copy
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


def implemented(m) -> list[int]:
    """Per output, the input rows (bit r: row r, numbered as in `expected`) where the macro's own
    cover, its AND and OR rows, gives 1: the function the layout computes, don't-cares decided."""
    n = len(m.inputs)
    ones, full = literal_masks(n), (1 << (1 << n)) - 1
    sets = [0] * len(m.outputs)
    for a, o in zip(m.and_rows, m.or_rows):
        s = cube_set(a, ones, full)
        for j, c in enumerate(o):
            if c == "1":
                sets[j] |= s
    return sets


def fixed_outputs(m) -> dict[int, str]:
    """The outputs that never switch on any input sequence, each with why: they get no timing
    arc. With TMR an output switches when its cover is neither always 0 nor always 1. Without,
    OUT is 0 while CLK is high (the pre-charge) and the cover's value while CLK is low, so an
    output switches every cycle in which its cover is 1: only an output with no term is fixed.
    (A cover is 0 everywhere only when no term drives it: every term covers some row.)"""
    full = (1 << (1 << len(m.inputs))) - 1
    out = {}
    for j, s in enumerate(implemented(m)):
        if s == 0:
            out[j] = "constant 0 (no product term)"
        elif s == full and m.tmr:
            out[j] = "constant 1"
    return out


def _bits(r: int, n: int) -> list[int]:
    return [(r >> (n - 1 - i)) & 1 for i in range(n)]


def _pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in points) + ")"


def truth_run(m, pex: Path, corner: str, rows: list[int], workdir: Path, tag: str,
              period: float | None = None, setup: float | None = None) -> dict:
    """One ngspice run clocking `rows` through the extracted macro (at `period` ns, else the
    corner's PERIOD), then row 0 again. Returns per row the sampled outputs (V), each output's
    edges after CLK and their transitions, the supply energy per cycle and the pin charges."""
    c = CORNERS[corner]
    v, T = c.vdd, period or PERIOD[corner]
    setup = T / 4 if setup is None else setup      # inputs settle this long before CLK falls
    n_in, n_out = len(m.inputs), len(m.outputs)
    ramp = SLEW
    # CLK is high from the start, so the operating point is found in the pre-charge, where every
    # dynamic line is driven (a pre-charge PMOS, a pre-discharge NMOS); in the evaluation phase
    # they are held by a keeper or by leakage alone, and ngspice's operating point there needed
    # gmin and source stepping (and warned of a singular matrix) on 3/5/3 with unused outputs.
    # CLK first falls at t0 - T/2: seq[0] evaluates, and the flops take it at t0.
    t0 = T + 1.0
    # cycle k: CLK rises at t0 + kT; seq[k] (k >= 1) is applied `setup` before CLK falls in
    # cycle k - 1 and taken by the flops at t0 + kT. seq[0] is the all-0 row: every input that is
    # 1 anywhere in the chunk rises at least once, and its pin capacitance is measured on that
    # edge. The chunk ends with row 0 again, so the captured values run from f(0) back to f(0):
    # an output that changes anywhere in the chunk rises and falls at least once (a 1-input
    # buffer's rows 0, 1 alone would show only its rise).
    seq = [0] + rows + [0]
    n_cyc = len(seq) + 2
    clk = [(0.0, v), (t0 - T / 2 - ramp / 2, v), (t0 - T / 2 + ramp / 2, 0.0)]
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
    e_from, e_to = t0 + T, t0 + (len(seq) - 1) * T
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
    if not data[0] or data[0][-1] < t_end - 0.01:
        raise CharError(f"{what}: the waveform ends at {data[0][-1] if data[0] else 0:.3f} ns, "
                        f"before the bench's {t_end:.3f} ns")
    res = {"rows": rows, "samples": [], "end_row": seq[-1], "end_sample": None,
           "edges": [], "transitions": [],
           "pin_cap": {n: -ms[f"q_{n.lower()}"] / v * 1e12 for n, _ in pin_meas if f"q_{n.lower()}" in ms},
           "energy_pj": -ms["qdd"] * v * 1e12 / len(rows)}     # e_from..e_to: one cycle per row
    for k in range(1, len(seq)):
        # with TMR, row seq[k] is read from the flops after their edge at t0 + kT; without, at
        # the end of its evaluation, just before that edge
        t_s = t0 + k * T + (0.45 * T if m.tmr else -0.05 * T)
        got = [_at(data, 2 + j, t_s) for j in range(n_out)]     # col 1 is CLK
        if k < len(seq) - 1:
            res["samples"].append(got)
        else:
            res["end_sample"] = got
    # every output edge in the half period after a CLK edge: with TMR both edges follow CLK's
    # rise (the flops); without, OUT rises after CLK falls (evaluation) and falls after CLK rises
    # (pre-charge). Entries: (output, edge, delay ns, CLK edge time ns)
    windows = []
    for k in range(1, len(seq)):
        te = t0 + k * T
        if m.tmr:
            windows.append((te, ("rise", "fall")))
        else:
            windows += [(te - T / 2, ("rise",)), (te, ("fall",))]
    for te, kinds in windows:
        for j in range(n_out):
            for x in _crossings(data, 2 + j, v / 2, te, te + T / 2):
                res["edges"].append((j, x[1], x[0] - te, te))
                if x[1] not in kinds:
                    continue
                a = _cross(data, 2 + j, 0.2 * v if x[1] == "rise" else 0.8 * v, te, te + T / 2)
                b = _cross(data, 2 + j, 0.8 * v if x[1] == "rise" else 0.2 * v, te, te + T / 2)
                if a and b:
                    res["transitions"].append((j, x[1], b[0] - a[0]))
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


def _crossings(data, col: int, level: float, t1: float, t2: float) -> list:
    """Every crossing of `level` in (t1, t2): [(time ns, 'rise' or 'fall')]."""
    ts, ys = data[0], data[col]
    out = []
    for i in range(1, len(ts)):
        if ts[i] <= t1 or ts[i - 1] >= t2:
            continue
        if (ys[i - 1] - level) * (ys[i] - level) < 0:
            f = (level - ys[i - 1]) / (ys[i] - ys[i - 1])
            out.append((ts[i - 1] + f * (ts[i] - ts[i - 1]), "rise" if ys[i] > ys[i - 1] else "fall"))
    return out


def _cross(data, col: int, level: float, t1: float, t2: float):
    """The first crossing of `level` in (t1, t2): (time ns, 'rise' or 'fall'), or None."""
    x = _crossings(data, col, level, t1, t2)
    return x[0] if x else None


def truth_chunks(m) -> list[list[int]]:
    """Every input row, in CHUNK-row runs."""
    allrows = list(range(1 << m.spec.n_in))
    return [allrows[i:i + CHUNK] for i in range(0, len(allrows), CHUNK)]


def truth_jobs(m, pex: Path, corner: str, workdir: Path, setup: float | None = None) -> list:
    """One callable per chunk; run them anywhere, then pass their results to truth_verdict."""
    return [lambda ck=ck, k=k: truth_run(m, pex, corner, ck, workdir, f"tt_{corner}_{k}", setup=setup)
            for k, ck in enumerate(truth_chunks(m))]


def _level(g: float, v: float) -> int | None:
    return 1 if g > 0.8 * v else 0 if g < 0.2 * v else None


def truth_verdict(m, corner: str, runs: list[dict]) -> dict:
    """Mismatches against the specification; CLK->OUT and the output transitions (the greatest
    rise and fall seen over the outputs that switch, ns); the mean energy per cycle (pJ); each
    pin's capacitance (the largest seen). An output that switches must show both edges after
    CLK; one that never switches (fixed_outputs) must show neither, and gets no arc."""
    v = CORNERS[corner].vdd
    exp = expected(m)
    fixed = fixed_outputs(m)
    bad, n = [], 0

    def judge(r, got, what=""):
        for j, (g, e) in enumerate(zip(got, exp[r])):
            if e is not None and _level(g, v) != e:
                ins = "".join(map(str, _bits(r, m.spec.n_in)))
                bad.append(f"{corner} inputs {ins}{what}: OUT{j} ({m.outputs[j]}) = {g:.3f} V, want {e}")
    for run in runs:
        if len(run["samples"]) != len(run["rows"]):
            bad.append(f"{corner}: {len(run['samples'])} samples for {len(run['rows'])} rows")
        for r, got in zip(run["rows"], run["samples"]):
            n += 1
            judge(r, got)
        if run.get("end_sample") is None:
            bad.append(f"{corner}: no sample of the closing row {run.get('end_row')}")
        else:
            judge(run["end_row"], run["end_sample"], " (closing row)")
    edges = [e for run in runs for e in run["edges"]]
    seen = {(j, e) for j, e, _, _ in edges}
    for j in range(len(m.outputs)):
        if j in fixed:
            x = next((x for x in edges if x[0] == j), None)
            if x:
                bad.append(f"{corner}: OUT{j} ({m.outputs[j]}) is {fixed[j]} but crossed "
                           f"VDD/2 ({x[1]}) {x[2]:.3f} ns after the CLK edge at {x[3]:.3f} ns")
            continue
        for e in ("rise", "fall"):
            if (j, e) not in seen:
                bad.append(f"{corner}: OUT{j} ({m.outputs[j]}) switches but no {e} was seen after CLK")
    arcs = [x for x in edges if x[0] not in fixed]
    rise = max((d for _, e, d, _ in arcs if e == "rise"), default=None)
    fall = max((d for _, e, d, _ in arcs if e == "fall"), default=None)
    energy = sum(r["energy_pj"] * len(r["rows"]) for r in runs) / max(n, 1)
    tr = [(e, d) for run in runs for j, e, d in run["transitions"] if j not in fixed]
    caps = {}
    for run in runs:
        for pin, cap in run.get("pin_cap", {}).items():
            caps[pin] = max(caps.get(pin, cap), cap)
    return {"bad": bad, "rows": n, "clk_out": (rise, fall), "energy_pj": energy,
            "transition": (max((d for e, d in tr if e == "rise"), default=None),
                           max((d for e, d in tr if e == "fall"), default=None)),
            "pin_cap": caps, "mhz": 1e3 / PERIOD[corner],
            "fixed": {str(j): why for j, why in fixed.items()}}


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
    cap = t["pin_cap"][pin]
    if not cap > 0:
        raise CharError(f"{pin}: the charge over its rising edge gives {cap:.5f} pF, not a capacitance")
    return cap


def _arc(timing_type: str, pairs: list[tuple[str, float]]) -> list[str]:
    return ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {timing_type};",
            *(f'        {k} (scalar) {{ values ("{x:.4f}"); }}' for k, x in pairs), "      }"]


def liberty(m, corner: str, t: dict, area: float) -> str:
    """A block Liberty: scalar CLK->OUT (the worst seen over the truth table at LOAD), the bench's
    proven input margins as setup (to CLK falling) and hold (after CLK rising). With TMR both
    output edges follow CLK's rise; without, OUT rises after CLK falls (the evaluation) and falls
    after CLK rises (the pre-charge). An output that never switches has no arc (t['fixed'])."""
    c = CORNERS[corner]
    T = PERIOD[corner]
    rise, fall = t["clk_out"]
    fixed = {int(j): why for j, why in t.get("fixed", {}).items()}
    if len(fixed) < len(m.outputs) and None in (rise, fall, *t["transition"]):
        raise CharError(f"{corner}: an output switches but a CLK->OUT delay or transition is unmeasured")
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
        margin = [("rise_constraint", T / 4), ("fall_constraint", T / 4)]
        lines += [f"    pin (IN{i}) {{", "      direction : input;",
                  f"      capacitance : {_cap(t, f'IN{i}'):.4f};",
                  *_arc("setup_falling", margin), *_arc("hold_rising", margin), "    }"]
    for j in range(len(m.outputs)):
        lines += [f"    pin (OUT{j}) {{", "      direction : output;"]
        if j in fixed:
            lines.append(f"      /* {fixed[j]} in this personality: no timing arc */")
        elif m.tmr:
            lines += _arc("rising_edge", [("cell_rise", rise), ("cell_fall", fall),
                                          ("rise_transition", t["transition"][0]),
                                          ("fall_transition", t["transition"][1])])
        else:
            lines += _arc("falling_edge", [("cell_rise", rise), ("rise_transition", t["transition"][0])])
            lines += _arc("rising_edge", [("cell_fall", fall), ("fall_transition", t["transition"][1])])
        lines.append("    }")
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def characterise(m, out: Path, corners=CHECK_CORNERS) -> list[str]:
    """Extract, check that every net reaches a port, clock the truth table through at each
    corner, write the views. Returns the failures, each naming its corner (or the extraction)."""
    try:
        pex = extract_macro(m, out)
        loose = floating_nets(pex, m.name)
    except ExtractionError as e:
        return [f"extraction: {e}"]
    if loose:
        return [f"extraction: {len(loose)} nets with no DC path to a port (a floating node in "
                f"the layout): {', '.join(loose[:8])}"]
    timing = {"corners": {}}
    for c in corners:
        try:
            timing["corners"][c] = truth_table(m, pex, c, out / "spice")
        except CharError as e:
            return [f"{c}: {e}"]
    return write_timing(m, out, timing)


def write_timing(m, out: Path, timing: dict) -> list[str]:
    """From the truth-table verdicts: the mismatches, or (none) the Liberty per corner, the
    Verilog with its specify block and the report. The Liberty files are all made before any is
    written: a corner that cannot be written leaves none."""
    from zapla.pla.macro import areas, macro_verilog, report
    bad = [b for t in timing["corners"].values() for b in t["bad"]]
    (out / "char.json").write_text(json.dumps(timing, indent=1))
    so = out / "signoff.json"
    (out / "report.md").write_text(report(m, timing, json.loads(so.read_text()) if so.exists() else None))
    if bad:
        return bad
    a = areas(m)["total"]
    libs = {}
    for corner, t in timing["corners"].items():
        try:
            libs[out / f"{m.name}_{corner}.lib"] = liberty(m, corner, t, a)
        except CharError as e:
            return [f"{corner}: {e}"]
    for path, text in libs.items():
        write_whole(path, text)
    first = next(iter(timing["corners"]))
    (out / f"{m.name}.v").write_text(macro_verilog(m, {"clk_out": timing["corners"][first]["clk_out"],
                                                       "setup": PERIOD[first] / 4,
                                                       "hold": PERIOD[first] / 4,
                                                       "fixed": timing["corners"][first].get("fixed", {})}))
    return []
