"""Views: regenerated files equal the committed ones; Liberty tables agree with re-simulation;
OpenSTA reads every Liberty; a damaged Liberty is caught; failures name cell, corner and point."""
import shutil
import subprocess
from pathlib import Path

import pytest

from zapla.cells import CELLS, INFO
from zapla.char import bench
from zapla.char.run import CHAR, pex_path
from zapla.char.spice import CHECK_CORNERS, CORNERS, CharError
from zapla.char.verify import check_point
from zapla.views import ROOT, write_all

LIBS = sorted((ROOT / "lib").glob("zapla_*.lib"))
COMB = [n for n in CELLS if INFO[n].kind == "comb"]
TYP = "typ_1p20V_25C"


@pytest.mark.proves("library_views")
def test_committed_views_equal_regenerated(tmp_path):
    """Nothing is normalised: the writers put no date or host in the files, and the numbers are
    rounded to 4 significant digits, so a fresh extraction and characterisation must reproduce
    the committed LEF, Liberty and Verilog byte for byte."""
    for p in write_all(tmp_path):
        rel = p.relative_to(tmp_path)
        assert (ROOT / rel).read_text() == p.read_text(), f"{rel} differs from the regenerated one: run make views"


def test_three_corners_committed():
    assert {p.name for p in LIBS} == {f"zapla_{c}.lib" for c in CORNERS}


@pytest.mark.parametrize("cell", COMB)
def test_table_off_grid_point_within_10_percent(cell, tmp_path):
    """slew 0.25 ns and load 0.05 pF lie between grid points (0.174-0.3294, 0.039-0.0648)."""
    problems, lines = check_point(ROOT / "lib" / f"zapla_{TYP}.lib", cell, TYP, 0.25, 0.05,
                                  pex_path(cell), tmp_path)
    print("\n".join(lines))
    assert not problems


@pytest.mark.proves("fault_liberty_halved")
def test_halved_delay_is_caught(tmp_path):
    lib = (ROOT / "lib" / f"zapla_{TYP}.lib").read_text()
    start = lib.index("cell (zapla_inv_1)")
    i = lib.index("cell_rise (delay_7x7)", start)
    rows_at = lib.index("values", i)
    row3 = [lib.index('"', rows_at)]
    for _ in range(3):                                  # the 4th row: slew 0.3294 ns
        row3.append(lib.index('"', lib.index('"', row3[-1] + 1) + 1))
    a = row3[-1] + 1
    b = lib.index('"', a)
    vals = lib[a:b].split(", ")
    vals[3] = f"{float(vals[3]) / 2:.4g}"               # load 0.0648 pF
    bad = tmp_path / "halved.lib"
    bad.write_text(lib[:a] + ", ".join(vals) + lib[b:])
    problems, _ = check_point(bad, "zapla_inv_1", TYP, 0.3294, 0.0648, pex_path("zapla_inv_1"), tmp_path)
    assert any("cell_rise" in p for p in problems), problems
    ok, _ = check_point(ROOT / "lib" / f"zapla_{TYP}.lib", "zapla_inv_1", TYP, 0.3294, 0.0648,
                        pex_path("zapla_inv_1"), tmp_path)
    assert not ok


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
