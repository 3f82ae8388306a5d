"""The PLA macro (specification 10.1): `zapla build`, its sign-off, the extracted truth tables at tt and ss
through the TMR outputs, the block views, and bad input. The planted faults the truth table must
catch are tests/test_faults.py's.

The heavy part (extractions and simulations) is `make macros` (zapla.pla.macro_flow), which
make test runs first; these tests read its verdicts from build/macros/results.json and check the
files it wrote, as tests/test_views.py reads the characterisation's."""
import json
import subprocess

import pytest

from zapla.char.spice import CHECK_CORNERS
from zapla.pla import macro as M
from zapla.pla.macro_flow import CASES, OUT

RESULTS = OUT / "results.json"


@pytest.fixture(scope="module")
def results():
    if not RESULTS.exists():
        pytest.fail("no build/macros/results.json: run `make macros` first")
    return json.loads(RESULTS.read_text())


@pytest.mark.parametrize("case", CASES)
def test_signed_off(results, case):
    r = results[case]["signoff"]
    assert r["clean"] and r["drc"] == "0 items" and r["lvs"] == "match", r


@pytest.mark.parametrize("case", CASES)
def test_extracted_truth_table_through_tmr(results, case):
    r = results[case]
    assert r["bad"] == [], r["bad"][:10]
    for corner in CHECK_CORNERS:
        t = r["timing"]["corners"][corner]
        assert t["rows"] == 1 << r["inputs"]           # every row of the truth table
        assert all(d and 0 < d < 2.0 for d in t["clk_out"]), t["clk_out"]


@pytest.mark.proves("macro_views")
@pytest.mark.parametrize("case", CASES)
def test_views_written(results, case):
    d = OUT / case
    name = results[case]["name"]
    for f in (f"{name}.gds", f"{name}.lef", f"{name}.v", f"{name}.png", "report.md",
              *(f"{name}_{c}.lib" for c in CHECK_CORNERS)):
        assert (d / f).stat().st_size > 0, f
    assert "specify" in (d / f"{name}.v").read_text()
    lef = (d / f"{name}.lef").read_text()
    assert "SIZE" in lef and "OBS" in lef and "PIN OUT0" in lef and "LAYER Metal4" in lef


@pytest.mark.parametrize("case", CASES)
def test_block_liberty_loads_in_opensta(results, case, tmp_path):
    name = results[case]["name"]
    tcl = tmp_path / "read.tcl"
    tcl.write_text("".join(f"read_liberty {OUT / case / f'{name}_{c}.lib'}\n" for c in CHECK_CORNERS) +
                   f"report_lib_cell {name}_{CHECK_CORNERS[0]}/{name}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "rror" not in out, out
    assert "OUT0" in out and "CLK" in out, out


def test_block_lef_reads_in_openroad(results, tmp_path):
    from zapla.checks.kit import KIT
    name = results["ess6x6_38"]["name"]
    tech = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_lef {tech}\nread_lef {OUT / 'ess6x6_38' / f'{name}.lef'}\nexit\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "ERROR" not in out, out


# --- bad input: a clear error and no partial macro ---------------------------------------------------
def _refused(pla, tmp_path, **kw):
    out = tmp_path / "out"
    with pytest.raises(M.MacroError) as e:
        M.build(pla, out, **kw)
    assert not out.exists() or not any(out.iterdir())
    return str(e.value)


def test_too_many_inputs_refused(tmp_path):
    pla = tmp_path / "wide.pla"
    pla.write_text(".i 17\n.o 1\n" + "1" * 17 + " 1\n.e\n")
    assert "17 inputs" in _refused(pla, tmp_path)


def test_too_many_terms_refused(tmp_path):
    """One product term past the limit after minimisation (the shape sweep's personality, whose
    cover is exactly its terms), refused after minimising and before drawing."""
    from zapla.pla.sweep import SEED, Shape, personality_text
    pla = tmp_path / "terms39.pla"
    pla.write_text(personality_text(Shape(7, 2, M.MAX_TERMS + 1, "dense", "condeval", True), SEED,
                                    limits=False))
    assert f"{M.MAX_TERMS + 1} product terms after minimisation, at most {M.MAX_TERMS}" in \
        _refused(pla, tmp_path)


def test_too_many_tmr_outputs_refused(tmp_path):
    pla = tmp_path / "many_out.pla"
    pla.write_text(".i 2\n.o 10\n11 1111111111\n.e\n")
    assert "10 outputs with TMR, at most 9" in _refused(pla, tmp_path)


def test_too_many_outputs_without_tmr_refused(tmp_path):
    pla = tmp_path / "many_out.pla"
    pla.write_text(".i 2\n.o 10\n11 1111111111\n.e\n")
    assert "10 outputs, at most 9" in _refused(pla, tmp_path, tmr=False)


def test_drawing_failure_names_the_shape_and_net(tmp_path, monkeypatch):
    from zapla.cells.draw import DesignError

    def fail(*a, **kw):
        raise DesignError("zapla_tmrdff 3: net pla3 finds no Metal4 column")
    monkeypatch.setattr(M.tiler, "tile", fail)
    msg = _refused(CASES["ess4x4_12"], tmp_path)
    assert "4 inputs, 4 outputs, 12 product terms, condeval, TMR" in msg and "net pla3" in msg


def test_report_holds_the_verdicts(results):
    """report.md of each case (make macros: --signoff and --char) holds the kit DRC count, the
    LVS verdict and the truth table's verdict per corner."""
    for case in CASES:
        rep = (OUT / case / "report.md").read_text()
        assert "| kit DRC (`--no_density`) | 0 items |" in rep, rep
        assert "| kit LVS (deep) | match |" in rep, rep
        for corner in CHECK_CORNERS:
            rows = results[case]["timing"]["corners"][corner]["rows"]
            assert f"| truth table at {corner} | {rows} rows, pass |" in rep, rep


def test_report_says_a_failing_verdict(tmp_path):
    m = M.build(CASES["ess4x4_12"], tmp_path)
    rep = (tmp_path / "report.md").read_text()
    assert "Kit DRC and LVS: not run" in rep and "not characterised" in rep
    timing = {"corners": {c: {"rows": 16, "bad": ["row 3: OUT1 0, want 1"], "clk_out": (None, None),
                              "energy_pj": 0.0, "mhz": 100.0} for c in CHECK_CORNERS}}
    rep = M.report(m, timing, {"drc": "1 items", "lvs": "mismatch"})
    assert "| kit DRC (`--no_density`) | 1 items |" in rep and "| kit LVS (deep) | mismatch |" in rep
    for c in CHECK_CORNERS:
        assert f"| truth table at {c} | 16 rows, FAIL: 1 wrong |" in rep
    # one corner wrong alone: that corner says FAIL, the other pass
    one, other = CHECK_CORNERS[-1], CHECK_CORNERS[0]
    timing["corners"][other] = {**timing["corners"][other], "bad": []}
    rep = M.report(m, timing)
    assert f"| truth table at {one} | 16 rows, FAIL: 1 wrong |" in rep
    assert f"| truth table at {other} | 16 rows, pass |" in rep


def test_failed_verification_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(M, "verify", lambda p, q: "y0 differs at 00")
    assert "fails verification" in _refused(CASES["ess4x4_12"], tmp_path)


def test_cli_build_exit_codes(tmp_path):
    from zapla.pla.cli import main
    assert main(["build", str(CASES["ess4x4_12"]), "--out", str(tmp_path / "ok"), "--no-tmr"]) == 0
    assert (tmp_path / "ok" / "zapla_ess4x4_12.lef").exists()
    bad = tmp_path / "bad.pla"
    bad.write_text(".i 2\n.o 1\n1x 1\n.e\n")
    assert main(["build", str(bad), "--out", str(tmp_path / "no")]) == 2
    assert not (tmp_path / "no").exists()


def test_verilog_model_matches_the_truth_table(tmp_path):
    """The macro's Verilog (with its specify block, simulated with -gspecify) clocked through
    every row gives the specification's outputs after each rising edge."""
    from zapla.pla.macro_char import _bits, expected
    m = M.build(CASES["ess4x4_12"], tmp_path / "m")
    n, k = len(m.inputs), len(m.outputs)
    exp = expected(m)
    tb = [f"module tb; reg [{n - 1}:0] x; reg CLK = 0; wire [{k - 1}:0] y;",
          f"  {m.name} dut (" + ", ".join([f".IN{i}(x[{n - 1 - i}])" for i in range(n)] + [".CLK(CLK)"] +
                                        [f".OUT{j}(y[{j}])" for j in range(k)]) + ");",
          "  integer r; initial begin"]
    for r, want in enumerate(exp):
        tb += [f"    x = {n}'d{r}; #10 CLK = 1; #5;"]
        for j, w in enumerate(want):
            if w is not None:
                tb.append(f'    if (y[{j}] !== 1\'b{w}) $display("BAD row {r} OUT{j}");')
        tb.append("    CLK = 0; #5;")
    tb += ['    $display("DONE"); $finish;', "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    c = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "tb.v"),
                        str(m.files[".v"])], capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    out = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True).stdout
    assert "DONE" in out and "BAD" not in out, out


def test_block_lef_pins_lie_on_the_gds(tmp_path):
    """Every PIN rectangle of the block LEF, placed where FOREIGN puts the GDS cell, lies on metal
    of its layer in the GDS (a sign slip in FOREIGN put the merged block's macro 40 um off), and
    CLK also offers the Metal2 line over its Metal1 pin (else a router cannot reach it)."""
    import re
    import klayout.db as db
    from zapla import tech as T
    m = M.build(CASES["ess4x4_12"], tmp_path, "zapla_lefcheck")
    lef = (tmp_path / f"{m.name}.lef").read_text()
    fx, fy = map(float, re.search(r"FOREIGN \S+ (\S+) (\S+) ;", lef).groups())
    ly = db.Layout()
    ly.read(str(tmp_path / f"{m.name}.gds"))
    top = ly.cell(m.name)
    layers = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", lef, re.M | re.S):
        layer = None
        for line in body.splitlines():
            w = line.split()
            if w[:1] == ["LAYER"]:
                layer = line.split()[1]
                layers.setdefault(pin, set()).add(layer)
            elif w[:1] == ["RECT"]:
                x1, y1, x2, y2 = map(float, line.split()[1:5])
                metal = db.Region(top.begin_shapes_rec(ly.find_layer(*T.LAYERS[layer])))
                r = db.Region(db.DBox(x1 + fx, y1 + fy, x2 + fx, y2 + fy).to_itype(ly.dbu))
                assert (r - metal).is_empty(), (pin, layer, line)
    assert {"Metal1", "Metal2"} <= layers["CLK"], layers["CLK"]
