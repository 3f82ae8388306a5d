"""Views: regenerated files equal the committed ones; the Liberty tables agree with the points
the characterisation run re-simulated (build/char/spot.json); OpenSTA reads every Liberty; a
damaged Liberty is caught; failures name cell, corner and point."""
import json
import shutil
import subprocess

import pytest

from zapla.cells import CELLS, INFO, LIBERTY_CELLS
from zapla.char import bench, verify
from zapla.char.run import CHAR, SPOTS, pex_path
from zapla.char.spice import CHECK_CORNERS, CORNERS, CharError
from zapla.views import ROOT, write_all
from zapla.views.liberty_read import lookup, parse

LIBS = sorted((ROOT / "lib").glob("zapla_*.lib"))
COMB = [n for n in CELLS if INFO[n].kind == "comb"]
TIMED = verify.timed(LIBERTY_CELLS)
TYP = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
KINDS = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
         ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


def spots() -> list[dict]:
    return json.loads(SPOTS.read_text())


@pytest.mark.proves("library_views")
def test_committed_views_equal_regenerated(tmp_path):
    """Nothing is normalised: the writers put no date or host in the files, and the numbers are
    rounded to 4 significant digits, so the committed records (lib/char) reproduce the committed
    LEF, Liberty and Verilog byte for byte."""
    for p in write_all(tmp_path):
        rel = p.relative_to(tmp_path)
        assert (ROOT / rel).read_text() == p.read_text(), f"{rel} differs from the regenerated one: run make views"


def test_three_corners_committed():
    assert {p.name for p in LIBS} == {f"zapla_{c}.lib" for c in CORNERS}


@pytest.mark.parametrize("corner", verify.SPOT_CORNERS)
def test_one_point_per_timed_cell_within_10_percent(corner):
    """The run re-simulated, for every cell with timing, one arc's delay and transition (rise and
    fall) at a point off the grid, and a flop's CLK->Q there and one setup point; each within
    10 % of the table it was compared with."""
    got = [r for r in spots() if r["corner"] == corner]
    for n in TIMED:
        mine = [r for r in got if r["cell"] == n]
        want = 4 if INFO[n].kind == "comb" else 5
        assert len(mine) == want, (n, corner, mine)
        assert all(r["pass"] for r in mine), [r["line"] for r in mine if not r["pass"]]


@pytest.mark.parametrize("corner", verify.SPOT_CORNERS)
def test_liberty_at_the_point_is_the_compared_table(corner):
    """The committed Liberty, read with the Liberty reader, gives the values the re-simulated
    points were compared with (to its 4 significant digits): the file is what was checked."""
    lib = parse((ROOT / "lib" / f"zapla_{corner}.lib").read_text())
    for r in spots():
        if r["corner"] != corner or r["kind"] == "setup":
            continue
        inp, out = ("CLK", "Q") if r["arc"] == "CLK->Q" else r["arc"].split("->")
        got = lookup(lib, r["cell"], out, inp, KINDS[(r["edge"], r["kind"])], *verify.SPOT)
        assert got == pytest.approx(r["table"], rel=2e-3), r["line"]


def _liberty_vs_spot(lib_text: str, cell: str, corner: str) -> list[dict]:
    """verify.compare of a Liberty's values at the point against that point's simulation."""
    lib = parse(lib_text)
    rows = [r for r in spots() if r["cell"] == cell and r["corner"] == corner]
    arc = rows[0]["arc"]
    inp, out = arc.split("->")
    table = {(e, k): lookup(lib, cell, out, inp, KINDS[(e, k)], *verify.SPOT) for e, k in KINDS}
    sim = {(r["edge"], r["kind"]): r["simulated"] for r in rows}
    return verify.compare(cell, corner, arc, table, sim)


@pytest.mark.proves("fault_liberty_halved")
def test_halved_delay_is_caught():
    """zapla_inv_1's cell_rise table halved in a copy of the typ Liberty: against the point the
    run re-simulated it is off by half, and refused; the committed file passes."""
    lib = (ROOT / "lib" / f"zapla_{TYP}.lib").read_text()
    start = lib.index("cell (zapla_inv_1)")
    i = lib.index("cell_rise (delay_7x7)", start)
    a, b = lib.index("values", i), lib.index(");", i)
    halved = lib[a:b].split('"')
    for k in range(1, len(halved), 2):
        halved[k] = ", ".join(f"{float(x) / 2:.4g}" for x in halved[k].split(", "))
    bad = lib[:a] + '"'.join(halved) + lib[b:]
    rows = _liberty_vs_spot(bad, "zapla_inv_1", TYP)
    assert [r["kind"] for r in rows if not r["pass"]] == ["delay"], rows
    assert [r["edge"] for r in rows if not r["pass"]] == ["rise"], rows
    assert all(r["pass"] for r in _liberty_vs_spot(lib, "zapla_inv_1", TYP))


@pytest.mark.proves("fault_one_corner_arc")
@pytest.mark.parametrize("factor, caught", [(1.105, True), (0.895, True), (1.095, False), (0.905, False)])
def test_one_corner_arc_past_its_limit(factor, caught):
    """zapla_nand2_1's slow-corner fall delay at 10.5 % above and below its re-simulated value,
    every other value of every corner exact: that value alone fails; at 9.5 % it passes."""
    cell = "zapla_nand2_1"
    failed = []
    for corner in verify.SPOT_CORNERS:
        rows = [r for r in spots() if r["cell"] == cell and r["corner"] == corner]
        sim = {(r["edge"], r["kind"]): r["simulated"] for r in rows}
        table = dict(sim)
        if corner == SLOW:
            table[("fall", "delay")] *= factor
        failed += [(r["corner"], r["edge"], r["kind"])
                   for r in verify.compare(cell, corner, rows[0]["arc"], table, sim) if not r["pass"]]
    assert failed == ([(SLOW, "fall", "delay")] if caught else [])


def test_opensta_reads_every_liberty(tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in LIBS) +
                   "".join(f"report_lib_cell zapla_{c}/{n}\n" for c in CORNERS for n in COMB) + "exit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "Error" not in out and "error" not in out.lower().replace("no error", ""), out
    assert out.count("Timing arcs") == len(CORNERS) * len(COMB)


@pytest.mark.parametrize("corner", CHECK_CORNERS)
def test_every_cell_works_after_extraction(corner):
    """The characterisation run's functional, tie and rail-leakage verdicts, read back."""
    import json
    for n in CELLS:
        kind = INFO[n].kind
        if kind == "dynamic":      # proved by tests/test_array_bench.py
            continue
        rec = json.loads((CHAR / corner / f"{n}.json").read_text())
        if kind in ("comb", "seq"):
            assert rec["functional"] == [], rec["functional"]
        elif kind in ("tiehi", "tielo"):
            assert rec["tie_dc"]["pass"], rec["tie_dc"]
        else:
            assert rec["rail_leak"]["pass"], rec["rail_leak"]


def test_failed_measurement_names_cell_corner_point(tmp_path):
    """An extracted netlist with its devices removed never switches: no crossing, a clear error."""
    src = pex_path("zapla_inv_1").read_text()
    dead = "\n".join(l for l in src.splitlines() if not l.startswith(("X", "+")))
    net = tmp_path / "dead.pex.spice"
    net.write_text(dead)
    info = INFO["zapla_inv_1"]
    with pytest.raises(CharError) as e:
        bench.timing_slew("zapla_inv_1", info, CORNERS[TYP], bench.arcs(info)[0], 0.3294, net,
                          tmp_path, loads=(0.0648,))
    msg = str(e.value)
    assert "zapla_inv_1" in msg and TYP in msg and "0.3294" in msg and "0.0648" in msg, msg


def test_no_partial_liberty(tmp_path, monkeypatch):
    """A corner with a cell's results missing raises and leaves no file behind."""
    from zapla.char import run
    from zapla.views.liberty import write_liberty
    fake = tmp_path / "char"
    shutil.copytree(CHAR / TYP, fake / TYP)
    (fake / TYP / "zapla_buf_2.json").unlink()
    monkeypatch.setattr(run, "CHAR", fake)
    out = tmp_path / "out.lib"
    with pytest.raises(FileNotFoundError):
        write_liberty(TYP, out)
    assert not out.exists() and not list(tmp_path.glob("*.part"))


@pytest.mark.parametrize("shift, taken", [(0.0, True), (2.5, False), (-2.5, False)])
def test_setup_bracket_fails_a_table_past_its_allowance(shift, taken):
    """zapla_dff's typ setup as recorded brackets the simulated one (D taken at the setup plus the
    allowance, not at the setup less it); a table 2.5 allowances too high or too low fails."""
    from zapla.char import records, seqbench as sb
    from zapla.char.run import pex_path
    from zapla.library import gds_path
    cell = "zapla_dff"
    rec = records.read(cell, TYP, records.layout_key(gds_path(cell), pex_path(cell)))
    t = verify.table_values(rec, "setup")[("rise", "setup")]
    a = verify.setup_allowed(t)
    t += shift * a
    cs = sb.grid(cell).constraint_slews[0]
    got = sb.setup_bracket(cell, INFO[cell], CORNERS[TYP], "rise", cs, cs, t - a, t + a,
                           pex_path(cell), CHAR / "bracket" / f"{shift:+g}")
    rows = verify.compare(cell, TYP, "setup", {("rise", "setup"): t}, {("rise", "setup"): got})
    assert rows[0]["pass"] is taken, rows[0]["line"]
