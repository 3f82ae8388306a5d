"""Critical path of the dynamic NOR-NOR PLA, as in Conditional-evaluation dynamic CMOS PLA,
section 3, Fig. 2: one AND-plane pull-down driven, the others grounded,
the product line's driver (conditional evaluation or Blair-style), the plane interface, one
OR-plane pull-down driven by it with the others off, and the output buffer.

CLK high pre-discharges a and pre-charges b; CLK low evaluates. The input alternates high and low
from cycle to cycle (the paper's 50 % input probability) and changes while CLK is high.

netlists="extracted" (the default, used by the report and the tests): the driver as the macro
draws it, a slice of N_OR product lines (an AND plane of N_AND inputs, the driver column, an OR
plane of N_OR outputs) drawn, signed off and extracted by zapla.char.array_pex, with the delay
chain, the column's delayed-clock inverter (zapla_inv_2) and the output buffer from the row
cells' klayout-pex extractions (build/pex, `make pex`), instanced in their .SUBCKT port order.
netlists="schematic": the same from the independently written schematics (the slice's netlist
from its personality and the tiles' schematics). netlists="rowcells": the row-cell drivers
zapla_pdrv / zapla_pdrv_blair with zapla_condeval and zapla_ifc (extracted) on a generated
product line and output line, their own proof (the macro no longer uses them).
"""
import json
import re
from dataclasses import dataclass
from pathlib import Path

from zapla.cells import DLYCHAIN_STAGES
from zapla.char import spice
from zapla.char.spice import CORNERS, CharError
from zapla.checks.pex import subckt_ports

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "schematics"
N_AND = 16         # pull-downs on the product line (one driven): a 16-input product line
N_OR = 8           # pull-downs on the output line (one driven)
CYCLES = 4
# The stage counts the bench runs at ss, from MIN_STAGES to the shipped one; the fewest that pass
# and the shipped chain's margin over it are stated (figure chain_margin). A chain without delay
# stage is not a configuration of the product: it is the planted fault
# tests/faults/dlychain_no_delay.patch, applied to a copy by tests/test_faults.py. A request below
# MIN_STAGES is refused.
MIN_STAGES = 1
FREQS = (50.0, 100.0, 150.0, 200.0)
# the dynamic cells on the critical path, by the (driver, netlists) runs that prove them
PROVES = {"zapla_pdrv": (("condeval", "rowcells"),), "zapla_pdrv_blair": (("blair", "rowcells"),),
          "zapla_outbuf": (("condeval", "extracted"), ("blair", "extracted")),
          "zapla_drv": (("condeval", "extracted"),), "zapla_drv_blair": (("blair", "extracted"),)}


class ArrayError(ValueError):
    pass


def check_stages(stages: int) -> None:
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < MIN_STAGES:
        raise ArrayError(f"delay chain of {stages!r} stages: a whole number of at least "
                         f"{MIN_STAGES} delay stage (a chain without one is the planted fault "
                         f"tests/faults/dlychain_no_delay.patch, not a product configuration)")


def cdl_to_spice(text: str) -> str:
    """A schematic (CDL) subckt for ngspice: the kit's MOS models are subcircuits (X, not M)."""
    return re.sub(r"^M(\S+)", r"XM\1", text, flags=re.M)


def dlychain_cdl(stages: int) -> str:
    """The delay chain for a stage count: CLK through 2*stages + 1 inverters to CLKD_B, as
    zapla_dlychain (2 stages) and the chains zapla.char.array_pex draws for other counts.
    Written from the circuit (inverter count), not from any layout."""
    from zapla.char.array_pex import chain_name
    lines = [f"* {chain_name(stages)}: clock delay chain of {stages} stages: CLK through "
             f"{2 * stages + 1} inverters to CLKD_B. Written from the circuit.",
             f".SUBCKT {chain_name(stages)} CLK CLKD_B VDD VSS"]
    nodes = ["CLK"] + [f"d{i}" for i in range(1, 2 * stages + 1)] + ["CLKD_B"]
    for i, (a, y) in enumerate(zip(nodes, nodes[1:])):
        lines += [f"MN{i} {y} {a} VSS VSS sg13_lv_nmos W=0.40u L=0.13u",
                  f"MP{i} {y} {a} VDD VDD sg13_lv_pmos W=0.60u L=0.13u"]
    return "\n".join(lines + [".ENDS", ""])


@dataclass
class Result:
    driver: str
    corner: str
    freq_mhz: float
    stages: int
    outs: list          # output at the end of each evaluation, V
    want: list          # expected logic level per cycle
    delay_ns: float     # CLK falling 50 % to out rising 50 %, first input-low cycle
    energy_pj: float    # per cycle, from VDD
    ok: bool
    csv: Path
    netlists: str = "extracted"

    @property
    def power_uw(self) -> float:
        return self.energy_pj * self.freq_mhz


NETLISTS = ("extracted", "schematic", "rowcells")
CLKD_INV = "zapla_inv_2"   # the driver column's delayed-clock inverter (zapla.pla.tiler.CLKD_INV)
ROW_CELLS = ("zapla_pdrv", "zapla_pdrv_blair", "zapla_condeval", "zapla_ifc", "zapla_outbuf")


def _inst(name: str, cell: str, ports: list[str], nodes: dict[str, str]) -> str:
    """An instance in the subckt's own port order (names matched without case)."""
    low = {k.lower(): v for k, v in nodes.items()}
    missing = [p for p in ports if p.lower() not in low]
    if missing:
        raise CharError(f"{cell}: ports {missing} have no node in the array bench")
    return f"{name} {' '.join(low[p.lower()] for p in ports)} {cell}"


def _chain(stages: int) -> str:
    from zapla.char.array_pex import chain_name
    return chain_name(stages)


def _parts(driver: str, stages: int, netlists: str) -> tuple[list[str], list[str]]:
    """(subckt definitions or .include lines, instance lines) of the critical path."""
    if netlists == "rowcells":
        return _rowcell_parts(driver, stages)
    from zapla.char import array_pex as ap
    from zapla.library import subckt_ports as cdl_ports
    chain = _chain(stages)
    sl = ap.SLICE[driver]
    # the slice: xt0 driven, every other input line grounded but the last complement line, which
    # holds products 1.. false; line 0's a, c, cut brought out
    nd = {"xt0": "x", f"xc{N_AND - 1}": "vdd", "b0": "b", "CLK": "clk", "CLKD": "clkd",
          "a0": "a", "c0": "c", "cut0": "cut", "VDD": "vdd", "VSS": "vss"}
    nd |= {f"xt{i}": "vss" for i in range(1, N_AND)} | {f"xc{i}": "vss" for i in range(N_AND - 1)}
    cells = [chain, CLKD_INV] if driver == "condeval" else []
    cells += ["zapla_outbuf"]
    nodes = {chain: {"CLK": "clk", "CLKD_B": "clkd_b", "VDD": "vdd", "VSS": "vss"},
             CLKD_INV: {"A": "clkd_b", "Y": "clkd", "VDD": "vdd", "VSS": "vss"},
             "zapla_outbuf": {"B": "b", "CLK": "clk", "OUT": "out", "VDD": "vdd", "VSS": "vss"}}
    inst_name = {chain: "XCH", CLKD_INV: "XCI", "zapla_outbuf": "XOB"}
    subs, insts = [], []
    if netlists == "extracted":
        ap.ensure([stages] if stages != DLYCHAIN_STAGES else [])
        net = ap.netlist(sl)
        subs.append(f".include {net}")
        ports = subckt_ports(net, sl)
        insts.append(_inst("XSL", sl, ports, {k: v for k, v in nd.items() if k.lower() in {p.lower() for p in ports}}))
        for n in cells:
            net = ap.netlist(n)
            subs.append(f".include {net}")
            insts.append(_inst(inst_name[n], n, subckt_ports(net, n), nodes[n]))
        return subs, insts
    text = ap.slice_netlist(driver)
    subs.append(cdl_to_spice(text))
    ports = cdl_ports(text, sl)
    insts.append(_inst("XSL", sl, ports, {k: v for k, v in nd.items() if k.lower() in {p.lower() for p in ports}}))
    for n in cells:
        text = dlychain_cdl(stages) if n == chain else (SCHEMATICS / f"{n}.cdl").read_text()
        subs.append(cdl_to_spice(text))
        insts.append(_inst(inst_name[n], n, cdl_ports(text, n), nodes[n]))
    return subs, insts


def _rowcell_parts(driver: str, stages: int) -> tuple[list[str], list[str]]:
    """The row-cell drivers (zapla_pdrv or zapla_pdrv_blair, zapla_condeval, zapla_ifc), the
    delay chain and the output buffer, extracted, on a generated product line of N_AND AND
    tiles and output line of N_OR OR tiles (zapla.char.array_pex)."""
    from zapla.char import array_pex as ap
    chain = _chain(stages)
    cells = {"condeval": ["zapla_pdrv", "zapla_condeval", chain], "blair": ["zapla_pdrv_blair"]}[driver]
    cells += ["zapla_ifc", "zapla_outbuf"]
    nodes = {"zapla_pdrv": {"A": "a", "CLK": "clk", "CUT": "cut", "VDD": "vdd", "VSS": "vss"},
             "zapla_pdrv_blair": {"A": "a", "CLK": "clk", "VDD": "vdd", "VSS": "vss"},
             "zapla_condeval": {"A": "a", "CLKD_B": "clkd_b", "CUT": "cut", "VDD": "vdd", "VSS": "vss"},
             chain: {"CLK": "clk", "CLKD_B": "clkd_b", "VDD": "vdd", "VSS": "vss"},
             "zapla_ifc": {"A": "a", "C": "c", "VDD": "vdd", "VSS": "vss"},
             "zapla_outbuf": {"B": "b", "CLK": "clk", "OUT": "out", "VDD": "vdd", "VSS": "vss"}}
    inst_name = {"zapla_pdrv": "XDR", "zapla_pdrv_blair": "XDR", "zapla_condeval": "XCE",
                 chain: "XCH", "zapla_ifc": "XIF", "zapla_outbuf": "XOB"}
    subs, insts = [], []
    ap.ensure([stages] if stages != DLYCHAIN_STAGES else [])
    for n in cells + [ap.AND_LINE, ap.OR_LINE]:
        net = ap.netlist(n)
        subs.append(f".include {net}")
        if n == ap.AND_LINE:       # xt0 driven, the other 15 gates and every xc grounded
            nd = {"a0": "a", "xt0": "x", "VSS": "vss"}
            nd |= {f"xt{i}": "vss" for i in range(1, N_AND)} | {f"xc{i}": "vss" for i in range(N_AND)}
            insts.append(_inst("XAND", n, subckt_ports(net, n), nd))
        elif n == ap.OR_LINE:      # c0 from zapla_ifc, the other 7 grounded
            nd = {"b0": "b", "c0": "c", "VSS": "vss"} | {f"c{k}": "vss" for k in range(1, N_OR)}
            insts.append(_inst("XORL", n, subckt_ports(net, n), nd))
        else:
            insts.append(_inst(inst_name[n], n, subckt_ports(net, n), nodes[n]))
    return subs, insts


def _check_request(driver: str, stages, netlists: str) -> None:
    if driver not in ("condeval", "blair"):
        raise ArrayError(f"unknown driver {driver!r}: condeval or blair")
    if netlists not in NETLISTS:
        raise ArrayError(f"unknown netlists {netlists!r}: {' or '.join(NETLISTS)}")
    check_stages(stages)


def deck(driver: str, corner: str, freq_mhz: float, stages: int,
         netlists: str = "extracted", inject: str = "") -> tuple[str, float, list]:
    """`inject`: extra element lines (zapla.char.seu's current pulse on a or b), added to the deck."""
    _check_request(driver, stages, netlists)
    if corner not in CORNERS:
        raise ArrayError(f"unknown corner {corner!r}: {', '.join(CORNERS)}")
    if not freq_mhz > 0:
        raise ArrayError(f"clock of {freq_mhz} MHz: must be positive")
    c = CORNERS[corner]
    v, per = c.vdd, 1e3 / freq_mhz       # ns
    edge = 0.05
    subs, insts = _parts(driver, stages, netlists)
    # input: 1, 0, 1, 0 ... changing mid pre-discharge (CLK high = first half of each period)
    t0 = per / 2
    xs = [(k % 2) for k in range(CYCLES)]          # cycle 0 input low
    pwl = ["0", f"{v * xs[0]}"]
    for k in range(1, CYCLES):
        t = k * per + per / 4
        pwl += [f"{t}n", f"{v * xs[k - 1]}", f"{t + edge}n", f"{v * xs[k]}"]
    lines = [f"* PLA critical path, {driver}, {corner}, {freq_mhz} MHz, {stages} stages, {netlists}",
             f".lib {spice.MODELS} {c.models}", f".temp {c.temp}", ".option reltol=1e-4", *subs,
             f"VDD vdd 0 {v}", "VSS vss 0 0",
             f"VCLK clk 0 PULSE({v} 0 {t0}n {edge}n {edge}n {per / 2 - edge}n {per}n)",
             f"VX x 0 PWL({' '.join(pwl)})", *insts]
    if driver == "blair":
        lines.append("Vcut cut 0 0")           # no cut-off signal: plotted as 0
    lines += ["CL out 0 10f"] + ([inject] if inject else [])
    # the output is sampled at the end of each evaluation (just before CLK rises)
    samples = [k * per + per - 0.1 for k in range(CYCLES)]
    tstop = CYCLES * per + t0
    return "\n".join(lines) + "\n", tstop, samples


def run(driver: str, corner: str, freq_mhz: float = 200.0, stages: int = DLYCHAIN_STAGES,
        workdir: Path = ROOT / "build" / "array", netlists: str = "extracted",
        inject: str = "", tag: str | None = None) -> Result:
    body, tstop, samples = deck(driver, corner, freq_mhz, stages, netlists, inject)
    per = 1e3 / freq_mhz
    tag = tag or f"{driver}_{corner}_{freq_mhz:g}MHz_{stages}st_{netlists}"
    csv = spice.run_dir(workdir, tag) / f"{tag}.csv"
    ctl = [".control", "set noaskquit", f"tran 2p {tstop}n", "echo POINT 0"]
    ctl += [f"meas tran o{k} find v(out) at={t}n" for k, t in enumerate(samples)]
    ctl += [f"meas tran tcq trig v(clk) val={CORNERS[corner].vdd / 2} fall=1 "
            f"targ v(out) val={CORNERS[corner].vdd / 2} rise=1",
            f"meas tran q integ i(VDD) from={per / 2}n to={per / 2 + CYCLES * per}n",
            f"wrdata {csv.name} v(clk) v(a) v(cut) v(out) v(x)", "quit", ".endc", ".end"]
    what = f"array bench {driver} {corner} {freq_mhz} MHz {stages} stages {netlists}"
    text = spice.run(body + "\n".join(ctl) + "\n", workdir, tag, what)
    m = spice.blocks(text)[0]
    spice.require(m, [f"o{k}" for k in range(CYCLES)] + ["q"], what)
    v = CORNERS[corner].vdd
    outs = [m[f"o{k}"] for k in range(CYCLES)]
    want = [1 - (k % 2) for k in range(CYCLES)]      # product true when its input is low
    level = [1 if o > 0.8 * v else 0 if o < 0.2 * v else None for o in outs]
    return Result(driver, corner, freq_mhz, stages, outs, want, m.get("tcq", float("nan")) * 1e9,
                  -m["q"] * v / CYCLES * 1e12, level == want, csv, netlists)


def plot(res: list[Result], png: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(res), 1, figsize=(9, 2.6 * len(res)), sharex=False)
    for ax, r in zip(axes if len(res) > 1 else [axes], res):
        rows = [list(map(float, l.split())) for l in r.csv.read_text().splitlines() if l.strip()]
        t = [x[0] * 1e9 for x in rows]
        for col, name in ((1, "CLK"), (3, "a"), (5, "cut"), (7, "out")):
            ax.plot(t, [x[col] for x in rows], label=name)
        ax.set_title(f"{r.driver}, {r.corner}, {r.freq_mhz:g} MHz, {r.stages} stages, {r.netlists}: delay {r.delay_ns:.3f} ns, "
                     f"{r.energy_pj * 1000:.1f} fJ/cycle, {'correct' if r.ok else 'WRONG'}", fontsize=9)
        ax.set_ylabel("V")
        ax.legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("ns") if len(res) > 1 else axes.set_xlabel("ns")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return png


def _outs(x: Result) -> str:
    return ", ".join(f"{abs(o) if abs(o) < 5e-3 else o:.2f}" for o in x.outs)


def report(out: Path = ROOT / "reports" / "array.md", checks_only: bool = False) -> bool:
    """Extracted netlists: both drivers at tt and ss, 200 MHz, power against frequency at tt and
    the chain's margin (every stage count from MIN_STAGES up, condeval); the schematic bench
    beside it at 200 MHz. PNGs in build/array. Builds the extracted planes' lines and chains
    afresh, then runs the benches on `workers()` threads. `checks_only` (make test): the runs the
    verdicts and figures need (both drivers at tt and ss, every shorter chain at ss), written to
    build/array/results.json; the power sweep, the schematic comparison and the report are make's."""
    import time
    from concurrent.futures import ThreadPoolExecutor
    from zapla.char import array_pex
    from zapla.checks.kit import workers
    t_start = time.time()
    counts = range(MIN_STAGES, DLYCHAIN_STAGES + 1)
    array_pex.build(counts)
    tt, ss = "typ_1p20V_25C", "slow_1p08V_125C"
    X, S, R = "extracted", "schematic", "rowcells"
    jobs = {(d, c, 200.0, DLYCHAIN_STAGES, nl) for d in ("condeval", "blair") for c in (tt, ss)
            for nl in (X, R)}
    jobs |= {("condeval", ss, 200.0, n, X) for n in counts}
    if not checks_only:
        jobs |= {(d, c, 200.0, DLYCHAIN_STAGES, S) for d in ("condeval", "blair") for c in (tt, ss)}
        jobs |= {(d, tt, f, DLYCHAIN_STAGES, X) for d in ("condeval", "blair") for f in FREQS}
        jobs |= {("condeval", c, 200.0, n, X) for c in (tt, ss) for n in counts}
    jobs = sorted(jobs)
    with ThreadPoolExecutor(workers()) as ex:
        got = dict(zip(jobs, ex.map(lambda j: run(j[0], j[1], j[2], j[3], netlists=j[4]), jobs)))
    r = lambda d, c, f=200.0, n=DLYCHAIN_STAGES, nl=X: got[(d, c, f, n, nl)]
    rows = [r(d, c) for c in (tt, ss) for d in ("condeval", "blair")]
    chains_ss = {str(n): r("condeval", ss, n=n).ok for n in counts}
    d = r("condeval", tt).delay_ns / r("blair", tt).delay_ns - 1
    by_driver = {dr: all(x.ok for x in rows if x.driver == dr) for dr in ("condeval", "blair")}
    fewest, margin = chain_margin(chains_ss)
    results = {
        "delay_cost_pct": {tt: round(d * 100, 3)},
        "fewest_stages_ss": fewest, "chain_margin_stages": margin,
        # the chain of every stage count from MIN_STAGES to the shipped one, correct at ss
        "chains_ok_ss": chains_ss, "correct": all(x.ok for x in rows),
        "correct_by_driver": by_driver,
        # per driver and corner at the shipped chain: what tests/test_array_bench.py reads (each
        # run once, here)
        "critical_path": {
            dr: {c: {"ok": r(dr, c).ok, "netlists": r(dr, c).netlists, "stages": r(dr, c).stages,
                     "delay_ns": round(r(dr, c).delay_ns, 4)} for c in (tt, ss)}
            for dr in ("condeval", "blair")},
        # the dynamic cells this bench proves after extraction (their functional verdict): the
        # column's tiles and the output buffer in the slice, the row-cell drivers on their own
        "cells": {c: {"clean": all(r(d, cc, nl=nl).ok for d, nl in ds for cc in (tt, ss))}
                  for c, ds in PROVES.items()},
        "rowcells": {dr: {c: {"ok": r(dr, c, nl=R).ok, "delay_ns": round(r(dr, c, nl=R).delay_ns, 4)}
                          for c in (tt, ss)} for dr in ("condeval", "blair")}}
    ok = all(x.ok for x in rows) and all(chains_ss.values()) and d <= 0.10
    if checks_only:
        _write_results(results)
        print(f"wrote build/array/results.json: {len(jobs)} simulations on {workers()} workers, "
              f"{time.time() - t_start:.0f} s with the extractions")
        return ok
    for c in (tt, ss):
        plot([r("condeval", c), r("blair", c)], ROOT / "build" / "array" / f"critical_path_{c}.png")
    cost = {nl: r("condeval", tt, nl=nl).delay_ns / r("blair", tt, nl=nl).delay_ns - 1 for nl in (X, S)}
    lines = ["# PLA critical path (extracted netlists)", "",
             "The critical path of Conditional-evaluation dynamic CMOS PLA, section 3, Fig. 2, on extracted "
             "netlists (klayout-pex 2.5D RC): the driver as the macro draws it, in a slice of "
             f"{N_OR} product lines (an AND plane of {N_AND} inputs, the driver column's tiles "
             f"zapla_drv or zapla_drv_blair, an OR plane of {N_OR} outputs; line 0 has a pull-down "
             "on every input's true line, one driven and the others grounded, and one on output "
             f"line b0, which the other {N_OR - 1} lines' pull-downs load), generated by "
             "zapla.cells.column, signed off (kit DRC, deep LVS) and extracted by "
             "zapla.char.array_pex; zapla_dlychain, the column's delayed-clock inverter "
             "zapla_inv_2 and zapla_outbuf from `make pex`. "
             f"Delay chain of {DLYCHAIN_STAGES} stages, 10 fF on the output, 200 MHz. The input "
             "alternates low/high each cycle (product true when it is low). Written by `make array-report`; "
             "waveforms (CLK, a, cut, out) in build/array/critical_path_<corner>.png.", "",
             "| driver | corner | output per cycle (V) | correct | CLK fall to out ns | energy fJ/cycle |",
             "|---|---|---|---|---|---|"]
    for x in rows:
        lines.append(f"| {x.driver} | {x.corner} | {_outs(x)} | {'yes' if x.ok else 'NO'} | "
                     f"{x.delay_ns:.3f} | {x.energy_pj * 1000:.1f} |")
    lines += ["", f"Conditional evaluation costs {d * 100:+.1f} % delay over Blair-style at tt "
              f"(target: at most +10 %; {cost[S] * 100:+.1f} % on the schematics).", "",
              "Power against clock frequency at tt (extracted):", "",
              "| MHz | condeval uW | blair uW | change | paper |", "|---|---|---|---|---|"]
    paper = {200.0: "-30.5 %", 50.0: "-76.8 %"}
    change = {f: (r("condeval", tt, f).power_uw / r("blair", tt, f).power_uw - 1) * 100 for f in FREQS}
    for f in FREQS:
        a, b = r("condeval", tt, f), r("blair", tt, f)
        lines.append(f"| {f:g} | {a.power_uw:.2f} | {b.power_uw:.2f} | "
                     f"{change[f]:+.1f} % | {paper.get(f, '-')} |")
    lines += ["", f"Delay chain (extracted, each chain drawn and extracted): the shipped chain has "
              f"{DLYCHAIN_STAGES} stages; every count from MIN_STAGES = {MIN_STAGES} "
              f"up must pass at ss. Fewest stages that pass at ss: {fewest}; the shipped chain's "
              f"margin over it: {margin} (target at least 1). Output per cycle by stage count:", "",
              "| stages | corner | output per cycle (V) | correct | CLK fall to out ns |", "|---|---|---|---|---|"]
    for n in counts:
        for c in (tt, ss):
            x = r("condeval", c, n=n)
            lines.append(f"| {n} | {c} | {_outs(x)} | {'yes' if x.ok else 'WRONG'} | "
                         + (f"{x.delay_ns:.3f} |" if x.delay_ns == x.delay_ns else "no rise |"))
    lines += ["", "A chain with no delay stage (one inverter) cut the pull-up before a rose with the "
              "row-cell drivers, so a true product read false (the OR-plane race); with the driver "
              "column a is past the NOR's threshold before clkd falls (the table above). "
              "tests/test_faults.py still plants it (tests/faults/dlychain_no_delay.patch); its "
              "checks here and in a whole macro are listed misses (docs/array.md).", "",
              "The same bench on the independently written schematics "
              "(`netlists=\"schematic\"`, one tile schematic per pull-down), for comparison:", "",
              "| driver | corner | output per cycle (V) | correct | CLK fall to out ns | energy fJ/cycle |",
              "|---|---|---|---|---|---|"]
    for c in (tt, ss):
        for dr in ("condeval", "blair"):
            x = r(dr, c, nl=S)
            lines.append(f"| {x.driver} | {x.corner} | {_outs(x)} | {'yes' if x.ok else 'NO'} | "
                         f"{x.delay_ns:.3f} | {x.energy_pj * 1000:.1f} |")
    lines += ["", "The row-cell drivers zapla_pdrv and zapla_pdrv_blair (with zapla_condeval, zapla_ifc "
              f"and zapla_outbuf), which the macro no longer uses, on a generated product line of "
              f"{N_AND} AND tiles and output line of {N_OR} OR tiles, all extracted (their own proof):", "",
              "| driver | corner | output per cycle (V) | correct | CLK fall to out ns | energy fJ/cycle |",
              "|---|---|---|---|---|---|"]
    for c in (tt, ss):
        for dr in ("condeval", "blair"):
            x = r(dr, c, nl=R)
            lines.append(f"| {x.driver} | {x.corner} | {_outs(x)} | {'yes' if x.ok else 'NO'} | "
                         f"{x.delay_ns:.3f} | {x.energy_pj * 1000:.1f} |")
    lines += [""]
    out.write_text("\n".join(lines))
    results["delay_cost_pct_schematic"] = {tt: round(cost[S] * 100, 3)}
    results["power_change_pct"] = {f"{f:g}": round(v, 3) for f, v in change.items()}
    _write_results(results)
    print(f"wrote {out.relative_to(ROOT)}: {len(jobs)} simulations on {workers()} workers, "
          f"{time.time() - t_start:.0f} s with the extractions")
    return ok


def chain_margin(chains_ok: dict, shipped: int = DLYCHAIN_STAGES) -> tuple:
    """(fewest stages that pass, shipped - fewest) from {stages: passed} at one corner: the
    fewest is the smallest count from which every count up to the shipped one passes (the order
    the dict lists them in does not matter); (None, None) when the shipped one fails."""
    ok = {int(k): bool(v) for k, v in chains_ok.items()}
    if not ok.get(shipped):
        return None, None
    n = shipped
    while ok.get(n - 1):
        n -= 1
    return n, shipped - n


def _write_results(results: dict) -> None:
    (ROOT / "build" / "array" / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    import sys
    sys.exit(0 if report(checks_only=sys.argv[1:] == ["checks"]) else 1)
