"""Critical path of the dynamic NOR-NOR PLA, as in Fig. 2 of
../shared/reference/000_65bfe0c69848eef6.txt: one AND-plane pull-down driven, the others grounded,
the product line's driver (conditional evaluation or Blair-style), the plane interface, one
OR-plane pull-down driven by it with the others grounded, and the output buffer.

CLK high pre-discharges a and pre-charges b; CLK low evaluates. The input alternates high and low
from cycle to cycle (the paper's 50 % input probability) and changes while CLK is high. Netlists
are the cells' hand-written schematics until their layouts exist; then the extracted ones.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from zapla.char import spice
from zapla.char.spice import CORNERS, CharError

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "schematics"
N_AND = 16         # pull-downs on the product line (one driven): a 16-input product line
N_OR = 8           # pull-downs on the output line (one driven)
CYCLES = 4
DEFAULT_STAGES = 2 # delay-chain stages (inverter pairs) of the shipped chain
# Fewest stages whose delay outlasts a's rise on a 16-input line at the slow corner, as the bench
# finds it (tests/test_array_bench.py re-finds it): with fewer the pull-up is cut first (race).
MIN_STAGES = 1
FREQS = (50.0, 100.0, 150.0, 200.0)


class ArrayError(ValueError):
    pass


def check_stages(stages: int) -> None:
    if not isinstance(stages, int) or stages < MIN_STAGES:
        raise ArrayError(f"delay chain of {stages} stages: the slow corner needs at least "
                         f"{MIN_STAGES} so the pull-up is not cut before a has risen (race)")


def cdl_to_spice(text: str) -> str:
    """A hand-written CDL subckt for ngspice: the kit's MOS models are subcircuits (X, not M)."""
    return re.sub(r"^M(\S+)", r"XM\1", text, flags=re.M)


def dlychain_cdl(stages: int) -> str:
    """The delay chain for a stage count: CLK through 2*stages + 1 inverters to clkd_b.
    Written from the circuit (inverter count), not from any layout."""
    lines = [f"* zapla_dlychain, {stages} stages: clkd_b = !CLK after {2 * stages + 1} inverters",
             f".SUBCKT zapla_dlychain_{stages} CLK clkd_b VDD VSS"]
    nodes = ["CLK"] + [f"d{i}" for i in range(1, 2 * stages + 1)] + ["clkd_b"]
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

    @property
    def power_uw(self) -> float:
        return self.energy_pj * self.freq_mhz


def deck(driver: str, corner: str, freq_mhz: float, stages: int, netlists: dict | None = None) -> tuple[str, float, list]:
    c = CORNERS[corner]
    v, per = c.vdd, 1e3 / freq_mhz       # ns
    edge = 0.05
    subs = "".join(cdl_to_spice((SCHEMATICS / f"{n}.cdl").read_text()) for n in
                   ("zapla_and_0", "zapla_or_1", "zapla_pdrv", "zapla_pdrv_blair", "zapla_condeval",
                    "zapla_ifc", "zapla_outbuf"))
    subs += cdl_to_spice(dlychain_cdl(stages))
    # input: 1, 0, 1, 0 ... changing mid pre-discharge (CLK high = first half of each period)
    t0 = per / 2
    xs = [(k % 2) for k in range(CYCLES)]          # cycle 0 input low
    pwl = ["0", f"{v * xs[0]}"]
    for k in range(1, CYCLES):
        t = k * per + per / 4
        pwl += [f"{t}n", f"{v * xs[k - 1]}", f"{t + edge}n", f"{v * xs[k]}"]
    lines = [f"* PLA critical path, {driver}, {corner}, {freq_mhz} MHz, {stages} stages",
             f".lib {spice.MODELS} {c.models}", f".temp {c.temp}", ".option reltol=1e-4", subs,
             f"VDD vdd 0 {v}", "VSS vss 0 0",
             f"VCLK clk 0 PULSE({v} 0 {t0}n {edge}n {edge}n {per / 2 - edge}n {per}n)",
             f"VX x 0 PWL({' '.join(pwl)})",
             "XA0 a x xnc vss zapla_and_0"]
    lines += [f"XA{i} a vss xnc vss zapla_and_0" for i in range(1, N_AND)]
    if driver == "condeval":
        lines += [f"XCH clk clkd_b vdd vss zapla_dlychain_{stages}",
                  "XCE a clkd_b cut vdd vss zapla_condeval", "XDR a clk cut vdd vss zapla_pdrv"]
    elif driver == "blair":
        lines += ["XDR a clk vdd vss zapla_pdrv_blair", "Vcut cut 0 0"]
    else:
        raise ArrayError(f"unknown driver {driver!r}: condeval or blair")
    lines += ["XIF a c vdd vss zapla_ifc", "XO0 b c vss zapla_or_1"]
    lines += [f"XO{i} b vss vss zapla_or_1" for i in range(1, N_OR)]
    lines += ["XOB b clk out vdd vss zapla_outbuf", "CL out 0 10f"]
    # the output is sampled at the end of each evaluation (just before CLK rises)
    samples = [k * per + per - 0.1 for k in range(CYCLES)]
    tstop = CYCLES * per + t0
    return "\n".join(lines) + "\n", tstop, samples


def run(driver: str, corner: str, freq_mhz: float = 200.0, stages: int = DEFAULT_STAGES,
        workdir: Path = ROOT / "build" / "array") -> Result:
    body, tstop, samples = deck(driver, corner, freq_mhz, stages)
    per = 1e3 / freq_mhz
    tag = f"{driver}_{corner}_{freq_mhz:g}MHz_{stages}st"
    csv = workdir / f"{tag}.csv"
    ctl = [".control", "set noaskquit", f"tran 2p {tstop}n", "echo POINT 0"]
    ctl += [f"meas tran o{k} find v(out) at={t}n" for k, t in enumerate(samples)]
    ctl += [f"meas tran tcq trig v(clk) val={CORNERS[corner].vdd / 2} fall=1 "
            f"targ v(out) val={CORNERS[corner].vdd / 2} rise=1",
            f"meas tran q integ i(VDD) from={per / 2}n to={per / 2 + CYCLES * per}n",
            f"wrdata {csv.name} v(clk) v(a) v(cut) v(out) v(x)", "quit", ".endc", ".end"]
    what = f"array bench {driver} {corner} {freq_mhz} MHz {stages} stages"
    text = spice.run(body + "\n".join(ctl) + "\n", workdir, tag, what)
    m = spice.blocks(text)[0]
    spice.require(m, [f"o{k}" for k in range(CYCLES)] + ["q"], what)
    v = CORNERS[corner].vdd
    outs = [m[f"o{k}"] for k in range(CYCLES)]
    want = [1 - (k % 2) for k in range(CYCLES)]      # product true when its input is low
    level = [1 if o > 0.8 * v else 0 if o < 0.2 * v else None for o in outs]
    return Result(driver, corner, freq_mhz, stages, outs, want, m.get("tcq", float("nan")) * 1e9,
                  -m["q"] * v / CYCLES * 1e12, level == want, csv)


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
        ax.set_title(f"{r.driver}, {r.corner}, {r.freq_mhz:g} MHz: delay {r.delay_ns:.3f} ns, "
                     f"{r.energy_pj * 1000:.1f} fJ/cycle, {'correct' if r.ok else 'WRONG'}", fontsize=9)
        ax.set_ylabel("V")
        ax.legend(loc="upper right", fontsize=7)
    axes[-1].set_xlabel("ns") if len(res) > 1 else axes.set_xlabel("ns")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return png


def required_stages(corner: str = "slow_1p08V_125C", most: int = 4) -> int:
    """Fewest delay-chain stages with which the critical path is correct at `corner`."""
    for n in range(most + 1):
        if run("condeval", corner, stages=n).ok:
            return n
    raise ArrayError(f"no delay chain up to {most} stages works at {corner}")


def report(out: Path = ROOT / "reports" / "array.md") -> bool:
    """Both drivers at tt and ss, 200 MHz, power against frequency at tt, the zero-stage fault and
    the stage requirement; PNGs in build/array. Runs the benches on `workers()` threads."""
    from concurrent.futures import ThreadPoolExecutor
    from zapla.checks.kit import workers
    tt, ss = "typ_1p20V_25C", "slow_1p08V_125C"
    jobs = {(d, c, 200.0, DEFAULT_STAGES) for d in ("condeval", "blair") for c in (tt, ss)}
    jobs |= {(d, tt, f, DEFAULT_STAGES) for d in ("condeval", "blair") for f in FREQS}
    jobs |= {("condeval", c, 200.0, n) for c in (tt, ss) for n in range(0, DEFAULT_STAGES + 1)}
    jobs = sorted(jobs)
    with ThreadPoolExecutor(workers()) as ex:
        got = dict(zip(jobs, ex.map(lambda j: run(j[0], j[1], j[2], j[3]), jobs)))
    r = lambda d, c, f=200.0, n=DEFAULT_STAGES: got[(d, c, f, n)]
    rows = [r(d, c) for c in (tt, ss) for d in ("condeval", "blair")]
    for c in (tt, ss):
        plot([r("condeval", c), r("blair", c)], ROOT / "build" / "array" / f"critical_path_{c}.png")
    need = next((n for n in range(DEFAULT_STAGES + 1) if r("condeval", ss, n=n).ok), None)
    zero = [r("condeval", c, n=0) for c in (tt, ss)]
    d = r("condeval", tt).delay_ns / r("blair", tt).delay_ns - 1
    lines = ["# PLA critical path (schematic netlists)", "",
             "The critical path of ../shared/reference/000_65bfe0c69848eef6.txt Fig. 2 built from "
             f"zapla's hand-written leaf-cell schematics: {N_AND} AND-plane pull-downs on the product "
             f"line (one driven, the rest grounded), {N_OR} on the output line, delay chain of "
             f"{DEFAULT_STAGES} stages, 10 fF on the output. The input alternates high/low each "
             "cycle. Extracted netlists replace the schematics once the leaf cells are drawn. "
             "Written by `make array`; waveforms in build/array/critical_path_<corner>.png.", "",
             "| driver | corner | 200 MHz output per cycle (V) | correct | CLK to out ns | energy fJ/cycle |",
             "|---|---|---|---|---|---|"]
    for x in rows:
        lines.append(f"| {x.driver} | {x.corner} | {', '.join(f'{o:.2f}' for o in x.outs)} | "
                     f"{'yes' if x.ok else 'NO'} | {x.delay_ns:.3f} | {x.energy_pj * 1000:.1f} |")
    lines += ["", f"Conditional evaluation costs {d * 100:+.1f} % delay over Blair-style at tt "
              "(target: at most +10 %).", "",
              "| MHz | condeval uW | blair uW | change | paper |", "|---|---|---|---|---|"]
    paper = {200.0: "-30.5 %", 50.0: "-76.8 %"}
    for f in FREQS:
        a, b = r("condeval", tt, f), r("blair", tt, f)
        lines.append(f"| {f:g} | {a.power_uw:.2f} | {b.power_uw:.2f} | "
                     f"{(a.power_uw / b.power_uw - 1) * 100:+.1f} % | {paper.get(f, '-')} |")
    lines += ["", f"Delay chain: the slow corner needs {need} stage(s) (MIN_STAGES = {MIN_STAGES}); "
              f"the shipped chain has {DEFAULT_STAGES}. With 0 stages the pull-up is cut before a "
              "rises: output per cycle " + "; ".join(
                  f"{z.corner} {', '.join(f'{o:.2f}' for o in z.outs)} ({'correct' if z.ok else 'WRONG'})"
                  for z in zero) + ".", ""]
    out.write_text("\n".join(lines))
    print(f"wrote {out.relative_to(ROOT)}")
    return all(x.ok for x in rows) and need == MIN_STAGES and not any(z.ok for z in zero) and d <= 0.10


if __name__ == "__main__":
    import sys
    sys.exit(0 if report() else 1)
