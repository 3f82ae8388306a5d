"""Functional check of the extracted zapla_dff: clock it through a D sequence and read Q.

    python -m zapla.char.dff_check     # typ and slow, from build/pex/zapla_dff.pex.spice

CLK has a 10 ns period and rises at 5 + 10 k ns. D takes its k-th value at 2 + 10 k ns (CLK low,
3 ns before the edge). Q is read three times a cycle and must be a clean level (< 20 % / > 80 % VDD):
- at 9.8 + 10 k ns (CLK high, after the edge): Q = D[k];
- at 4.8 + 10 k ns (CLK low, D already changed to D[k]): Q still = D[k-1] (the slave holds);
- at 7.3 + 10 k ns, while CLK is high and D pulses to !D[k] (6.0 to 7.5 + 10 k ns): Q = D[k]
  (the master holds; a latch transparent while CLK is high would fail here).
"""
import sys
from pathlib import Path

from zapla.char import spice
from zapla.char.bench import FUNC_LOAD, supplies
from zapla.char.spice import CHECK_CORNERS, CORNERS, Corner

CELL = "zapla_dff"
SEQUENCE = (0, 1, 1, 0, 1)
PERIOD = 10.0
EDGE = 0.1          # ns, 0-100 % ramps of CLK and D


def _pwl(name: str, node: str, v: float, events: list[tuple[float, int]]) -> str:
    """A PWL from 0 V stepping to each (t, level) with a ramp of EDGE ns starting at t."""
    pts, cur = ["0", "0"], 0
    for t, b in sorted(events):
        if b == cur:
            continue
        pts += [f"{t:g}n", f"{v * cur:g}", f"{t + EDGE:g}n", f"{v * b:g}"]
        cur = b
    return f"{name} {node} 0 PWL({' '.join(pts)})"


def readings(seq=SEQUENCE) -> list[tuple[float, int, str]]:
    """(time ns, expected Q, what) of every reading."""
    out = []
    for k, b in enumerate(seq):
        if k:
            out.append((k * PERIOD + 4.8, seq[k - 1], f"cycle {k}: CLK low, D changed to {b}: Q holds"))
        out.append((k * PERIOD + 7.3, b, f"cycle {k}: CLK high, D pulsed to {1 - b}: Q holds"))
        out.append((k * PERIOD + 9.8, b, f"cycle {k}: after the rise with D = {b}"))
    return out


def deck(corner: Corner, netlist: Path, seq=SEQUENCE) -> str:
    v = corner.vdd
    clk, d = [], []
    for k, b in enumerate(seq):
        t0 = k * PERIOD
        clk += [(t0 + 5.0 - EDGE / 2, 1), (t0 + 10.0 - EDGE / 2, 0)]
        d += [(t0 + 2.0, b), (t0 + 6.0, 1 - b), (t0 + 7.5, b)]
    lines = [f"* {CELL} clocked functional check {corner.name}", spice.header(corner, netlist),
             supplies(v), _pwl("VCLK", "clk", v, clk), _pwl("VD", "d", v, d),
             spice.instance(netlist, CELL, {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "vss"}),
             f"CQ q 0 {FUNC_LOAD}p"]
    ctl = [".control", "set noaskquit", f"tran 5p {len(seq) * PERIOD}n"]
    for i, (t, _, _) in enumerate(readings(seq)):
        ctl += [f"echo POINT {i}", f"meas tran out_q find v(q) at={t:g}n"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def check(corner: Corner, netlist: Path, workdir: Path, seq=SEQUENCE) -> tuple[list[str], list[float]]:
    """(failures, Q at each reading); no failure means the flop works at this corner."""
    what = f"{CELL} {corner.name} clocked check"
    text = spice.run(deck(corner, netlist, seq), workdir, "dff_check", what)
    pts = spice.blocks(text)
    want = readings(seq)
    if len(pts) != len(want):
        return [f"{what}: {len(pts)} of {len(want)} readings simulated"], []
    bad, got = [], []
    for (t, exp, why), m in zip(want, pts):
        spice.require(m, ("out_q",), f"{what} at {t} ns")
        q = m["out_q"]
        got.append(q)
        level = 1 if q > 0.8 * corner.vdd else 0 if q < 0.2 * corner.vdd else None
        if level != exp:
            bad.append(f"{what} at {t:g} ns ({why}): Q = {q:.3f} V, want {exp}")
    return bad, got


def main(argv) -> int:
    from zapla.char.run import CHAR, pex_path
    net = Path(argv[0]) if argv else pex_path(CELL)
    fails = 0
    for cname in CHECK_CORNERS:
        bad, got = check(CORNERS[cname], net, CHAR / cname / "dff_check")
        print(f"{cname}: Q = {' '.join(f'{q:.3f}' for q in got)} V: {'pass' if not bad else 'FAIL'}")
        for b in bad:
            print("  " + b)
        fails += len(bad)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
