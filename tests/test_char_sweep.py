"""The characterisation sweep (specification 10.1): personalities of every degenerate kind a state
machine produces, through `zapla build --signoff --char`, every truth-table row at tt and ss after
extraction and the macro Liberty written.

`make char-sweep-ci` (in make test, beside the other stages) runs the CI subset; `make char-sweep`
(in make) the full sweep. These tests read build/char_sweep/results.json, check that the subset
holds what the specification asks of it, and feed the verdicts (the sweep's, the truth table's,
the Liberty writer's and the floating-net check) inputs that must fail, one term at a time."""
import json
from pathlib import Path

import pytest

from zapla.char.spice import CHECK_CORNERS, CORNERS, CharError
from zapla.checks.pex import ExtractionError, floating_nets
from zapla.pla import char_sweep as S
from zapla.pla import macro as M
from zapla.pla import macro_char as C

CASES = Path(__file__).parent / "cases"
TT, SS = CHECK_CORNERS


@pytest.fixture(scope="module")
def results():
    if not S.RESULTS.exists():
        pytest.fail("no build/char_sweep/results.json: run `make char-sweep-ci` first")
    return json.loads(S.RESULTS.read_text())


# --- what the CI subset holds -------------------------------------------------------------------------
def test_ci_subset_holds_every_kind_both_drivers_with_and_without_tmr():
    cases = S.ci()
    assert len(cases) >= 8
    held = {k for c in cases for k in S.kinds(M.plan(CASES / f"{c.pla}.pla"))}
    assert held == set(S.KINDS), set(S.KINDS) - held
    assert {(c.variant, c.tmr) for c in cases} == set(S.COMBOS)
    # the personalities that once failed `zapla build --char` are in it
    assert {"char_3x5x3_unused", "char_and2_zero", "char_buf", "char_inv", "char_and4"} <= \
        {c.pla for c in cases}


def test_full_sweep_holds_every_named_case_in_every_combination_and_random_shapes():
    cases = S.full()
    named = [c for c in cases if c.pla]
    assert {(c.pla, c.variant, c.tmr) for c in named} == \
        {(p, v, t) for p in S.named() for v, t in S.COMBOS}
    shapes = [c.shape for c in cases if c.shape]
    assert len(shapes) == S.RANDOM and len({s.name for s in shapes}) == S.RANDOM
    assert all(1 <= s.n_in <= S.MAX_IN and 1 <= s.n_out <= S.MAX_OUT
               and 1 <= s.n_terms <= M.MAX_TERMS for s in shapes)
    assert {c.name for c in S.ci()} <= {c.name for c in cases}


def test_kinds_are_read_from_the_cover():
    assert S.kinds(M.plan(CASES / "char_xor2.pla")) == []
    assert S.kinds(M.plan(CASES / "char_const1.pla")) == ["output always 1",
                                                  "output changes once in the row order"]
    assert S.kinds(M.plan(CASES / "char_3x5x3_unused.pla")) == ["output always 0"]


def test_ci_subset_passes(results):
    got = results["cases"]
    for c in S.ci():
        assert c.name in got, f"{c.name} is not in the results"
        r = got[c.name]
        assert r["pass"], f"{c.name}: {r['reasons']}"
        assert r["rows"] == {k: 1 << r["inputs"] for k in CHECK_CORNERS}, r["rows"]
    assert results["pass"] and not results["misses"]


@pytest.mark.parametrize("case,fixed", [("3x5x3_unused_ct", 2), ("and2_zero_ct", 1),
                                        ("const1_ct", 1), ("const1_bn", 0), ("xor2_bt", 0),
                                        ("inv_cn", 0)])
def test_outputs_that_never_switch_have_no_arc(results, case, fixed):
    """An output always 0 has no arc; always 1 has none with TMR, but without TMR it rises and
    falls every cycle (pre-charge, then evaluation) and keeps its arcs."""
    assert results["cases"][case]["fixed"] == fixed


# --- the sweep's verdict: each term fails alone ---------------------------------------------------------
def _libs(tmp_path, write=True):
    libs = [tmp_path / f"zapla_x_{c}.lib" for c in CHECK_CORNERS]
    if write:
        for c, p in zip(CHECK_CORNERS, libs):
            p.write_text(f"library (zapla_x_{c}) {{ cell (zapla_x) {{ area : 1; }} }}\n")
    return libs


def _report(rows=4, verdict="pass", corners=CHECK_CORNERS):
    return "".join(f"| truth table at {c} | {rows} rows, {verdict} |\n" for c in corners)


def test_judge_passes_a_clean_case(tmp_path):
    v = S.judge(2, 0, "", _report(), _libs(tmp_path), "zapla_x", tmp_path)
    assert v["pass"], v


@pytest.mark.parametrize("term", ["exit", "report", "corner_tt", "corner_ss", "rows", "verdict",
                                  "liberty", "liberty_one", "liberty_bad", "lib_on_failure"])
def test_judge_fails_each_term(tmp_path, term):
    exit_code, stderr, rep, libs = 0, "", _report(), _libs(tmp_path)
    if term == "exit":
        exit_code, stderr = 1, "zapla build: zapla_x (...): slow_1p08V_125C: no rise seen\n"
        for p in libs:
            p.unlink()
    elif term == "report":
        rep = None
    elif term in ("corner_tt", "corner_ss"):
        rep = _report(corners=[SS if term == "corner_tt" else TT])
    elif term == "rows":
        rep = _report(rows=3)
    elif term == "verdict":
        rep = _report().replace(f"{SS} | 4 rows, pass", f"{SS} | 4 rows, FAIL: 1 wrong")
    elif term == "liberty":
        for p in libs:
            p.unlink()
    elif term == "liberty_one":
        libs[1].unlink()
    elif term == "liberty_bad":
        libs[0].write_text("library (zapla_x) { cell (zapla_x) { area : ; }\n")
    elif term == "lib_on_failure":
        exit_code = 1
    v = S.judge(2, exit_code, stderr, rep, libs, "zapla_x", tmp_path)
    assert not v["pass"] and v["reasons"], v


def test_gate_fails_on_an_unlisted_failure_and_on_a_stale_miss(tmp_path, monkeypatch):
    """run() over two fake cases: one failing and not listed fails the gate; listed, it does not;
    a listed case that passes fails it too (its entry is out of date)."""
    cases = [S.Case("a", "condeval", True, pla="char_buf"), S.Case("b", "blair", True, pla="char_inv")]
    verdict = {"a": True, "b": False}
    monkeypatch.setattr(S, "run_case", lambda c, root: {"case": c.name, "variant": c.variant,
                                                       "tmr": c.tmr, "pass": verdict[c.name],
                                                       "reasons": [] if verdict[c.name] else ["x"]})
    assert not S.run(cases, tmp_path)["pass"]
    monkeypatch.setattr(S, "MISSES", {"b": "a known failure"})
    assert S.run(cases, tmp_path)["pass"]
    monkeypatch.setattr(S, "MISSES", {"a": "no longer fails", "b": "a known failure"})
    assert not S.run(cases, tmp_path)["pass"]


# --- the truth-table verdict on given runs ----------------------------------------------------------------
def _macro(tmp_path, text, tmr=True):
    pla = tmp_path / "p.pla"
    pla.write_text(text)
    return M.plan(pla, "zapla_p", tmr=tmr)


def _run(rows, samples, end, edges, transitions=(), caps=None):
    return {"rows": rows, "samples": samples, "end_row": 0, "end_sample": end,
            "edges": list(edges), "transitions": list(transitions), "energy_pj": 1.0,
            "pin_cap": caps or {"CLK": 0.01, "IN0": 0.003, "IN1": 0.003}}


def test_verdict_takes_the_greatest_delay_and_needs_both_edges(tmp_path):
    """AND2 with y1 always 0: y0 rises and falls; the reported delay is the greater of two
    unequal ones, in either order; a missing fall, or y1 crossing, is a failure on its own."""
    m = _macro(tmp_path, ".i 2\n.o 2\n11 10\n.e\n")
    v = CORNERS[TT].vdd
    samples = [[0, 0], [0, 0], [0, 0], [v, 0]]
    for order in ((0.2, 0.3), (0.3, 0.2)):
        edges = [(0, "rise", order[0], 20.0), (0, "rise", order[1], 40.0), (0, "fall", 0.25, 45.0)]
        got = C.truth_verdict(m, TT, [_run([0, 1, 2, 3], samples, [0, 0], edges,
                                           [(0, "rise", order[0] / 2), (0, "rise", order[1] / 2),
                                            (0, "fall", 0.1)])])
        assert got["bad"] == [] and got["clk_out"] == (0.3, 0.25), got
        assert got["transition"] == (0.15, 0.1), got
        assert got["fixed"] == {"1": "constant 0 (no product term)"}
    no_fall = C.truth_verdict(m, TT, [_run([0, 1, 2, 3], samples, [0, 0], [(0, "rise", 0.2, 20.0)])])
    assert any("OUT0" in b and "no fall" in b for b in no_fall["bad"]), no_fall["bad"]
    glitch = C.truth_verdict(m, TT, [_run([0, 1, 2, 3], samples, [0, 0],
                                          [(0, "rise", 0.2, 20.0), (0, "fall", 0.2, 25.0),
                                           (1, "rise", 0.3, 25.0)])])
    assert any("OUT1" in b and "constant 0" in b for b in glitch["bad"]), glitch["bad"]
    wrong_end = C.truth_verdict(m, TT, [_run([0, 1, 2, 3], samples, [v, 0],
                                             [(0, "rise", 0.2, 20.0), (0, "fall", 0.2, 25.0)])])
    assert any("closing row" in b for b in wrong_end["bad"]), wrong_end["bad"]
    short = C.truth_verdict(m, TT, [_run([0, 1, 2, 3], samples[:3], [0, 0],
                                         [(0, "rise", 0.2, 20.0), (0, "fall", 0.2, 25.0)])])
    assert any("3 samples for 4 rows" in b for b in short["bad"]), short["bad"]


def test_pin_capacitance_is_the_largest_seen_in_either_order(tmp_path):
    m = _macro(tmp_path, ".i 2\n.o 1\n11 1\n.e\n")
    edges = [(0, "rise", 0.2, 20.0), (0, "fall", 0.2, 25.0)]
    v = CORNERS[TT].vdd
    for a, b in ((0.002, 0.004), (0.004, 0.002)):
        runs = [_run([0, 1], [[0], [0]], [0], edges, caps={"CLK": 0.01, "IN0": a, "IN1": 0.003}),
                _run([2, 3], [[0], [v]], [0], edges, caps={"CLK": 0.01, "IN0": b, "IN1": 0.003})]
        assert C.truth_verdict(m, TT, runs)["pin_cap"]["IN0"] == 0.004


# --- the Liberty: fixed outputs, both output forms, nothing half-written ------------------------------------
def _timing(m, corner, fixed=None, cap=0.003):
    return {"bad": [], "rows": 4, "clk_out": (0.3, 0.25), "transition": (0.1, 0.08),
            "energy_pj": 1.0, "mhz": 200.0,
            "pin_cap": {"CLK": 0.01, **{f"IN{i}": cap for i in range(len(m.inputs))}},
            "fixed": fixed or {}}


def test_liberty_forms(tmp_path):
    m = _macro(tmp_path, ".i 2\n.o 2\n11 10\n.e\n")
    m.tmr = True
    lib = C.liberty(m, TT, _timing(m, TT, {"1": "constant 0 (no product term)"}), 100.0)
    out0, out1 = lib.split("pin (OUT0)")[1].split("pin (OUT1)")
    assert "timing_type : rising_edge;" in out0 and "cell_fall" in out0
    assert "timing ()" not in out1 and "no timing arc" in out1
    m.tmr = False
    lib = C.liberty(m, TT, _timing(m, TT), 100.0)
    out0 = lib.split("pin (OUT0)")[1]
    fe, re_ = out0.split("timing_type : falling_edge;")[1].split("timing_type : rising_edge;")
    assert "cell_rise" in fe and "cell_fall" not in fe
    assert "cell_fall" in re_ and "cell_rise" not in re_


@pytest.mark.parametrize("bad_corner", CHECK_CORNERS)
def test_a_corner_that_cannot_be_written_leaves_no_liberty(tmp_path, bad_corner):
    """One corner's pin charge negative (not a capacitance): write_timing names that corner and
    writes no Liberty at all, the other corner's neither."""
    m = _macro(tmp_path, ".i 2\n.o 1\n11 1\n.e\n")
    m.arr = type("A", (), {"info": {"area": 100.0, "width": 10.0, "height": 10.0, "tmr_rows": 1}})()
    timing = {"corners": {c: _timing(m, c, cap=-0.001 if c == bad_corner else 0.003)
                          for c in CHECK_CORNERS}}
    bad = C.write_timing(m, tmp_path, timing)
    assert len(bad) == 1 and bad[0].startswith(bad_corner) and "IN0" in bad[0], bad
    assert not list(tmp_path.glob("*.lib")) and not list(tmp_path.glob("*.part"))


def test_cli_names_shape_and_corner_in_one_line(tmp_path, monkeypatch, capsys):
    """A macro that cannot be characterised: exit 1, one line per failure holding the macro's
    shape and the corner, no Liberty in the output folder."""
    from zapla.pla import cli
    monkeypatch.setattr(C, "signoff", lambda m, out: {"clean": True, "drc": "0 items", "lvs": "match"})
    monkeypatch.setattr(C, "characterise",
                        lambda m, out: [f"{SS}: OUT0 (y0) switches but no fall was seen after CLK"])
    out = tmp_path / "m"
    assert cli.main(["build", str(CASES / "char_and2_zero.pla"), "--out", str(out), "--char"]) == 1
    err = [l for l in capsys.readouterr().err.splitlines() if l.startswith("zapla build:")]
    assert len(err) == 1 and "2 inputs, 2 outputs, 1 product terms" in err[0] and SS in err[0], err
    assert not list(out.glob("*.lib"))


# --- the floating-net check -----------------------------------------------------------------------------
NETLIST = """* test
.SUBCKT top A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07
X2 s A VDD VDD sg13_lv_pmos w=6e-07 l=1.3e-07
X3 Y g s VDD sg13_lv_pmos w=6e-07 l=1.3e-07
C1 Y VSS 1f
{extra}.ENDS
"""


def test_floating_nets(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(NETLIST.format(extra=""))
    assert floating_nets(p, "top") == ["g"]      # a gate no channel reaches; the stack node s is held
    p.write_text(NETLIST.format(extra="R1 g Y 10\n"))
    assert floating_nets(p, "top") == []
    p.write_text(NETLIST.format(extra="X4 i1 Y i2 VSS sg13_lv_nmos w=4e-07 l=1.3e-07\n"
                                      "C2 i1 VSS 1f\nR2 g Y 10\n"))
    assert floating_nets(p, "top") == ["i1", "i2"]   # an island joined to itself only
    p.write_text(NETLIST.format(extra="X5 Y A sg13_lv_nmos w=4e-07 l=1.3e-07\nR1 g Y 10\n"))
    with pytest.raises(ExtractionError):
        floating_nets(p, "top")
    p.write_text("* no subckt\n")
    with pytest.raises(ExtractionError):
        floating_nets(p, "top")


def _extracted_as(tmp_path, monkeypatch, extra):
    """A planned 2-input macro named `top` whose extraction gives NETLIST with `extra` lines."""
    m = _macro(tmp_path, ".i 2\n.o 1\n11 1\n.e\n")
    m.name = "top"
    p = tmp_path / "n.spice"
    p.write_text(NETLIST.format(extra=extra))
    monkeypatch.setattr(C, "extract_macro", lambda m, out: p)
    return m


def test_characterise_refuses_a_floating_net(tmp_path, monkeypatch):
    m = _extracted_as(tmp_path, monkeypatch, "")
    monkeypatch.setattr(C, "truth_table", lambda *a: pytest.fail("simulated a floating net"))
    bad = C.characterise(m, tmp_path)
    assert len(bad) == 1 and "floating" in bad[0] and "g" in bad[0], bad


def test_characterise_names_the_corner_of_a_failed_run(tmp_path, monkeypatch):
    m = _extracted_as(tmp_path, monkeypatch, "R1 g Y 10\n")

    def run(m, pex, corner, workdir):
        if corner == SS:
            raise CharError("ngspice failed (singular matrix)")
        return _timing(m, corner)
    monkeypatch.setattr(C, "truth_table", run)
    bad = C.characterise(m, tmp_path)
    assert bad == [f"{SS}: ngspice failed (singular matrix)"], bad
    assert not list(tmp_path.glob("*.lib"))


# --- reading an ngspice run's failure ------------------------------------------------------------------
SING = "Warning: singular matrix:  check node x1.\\$216\n"
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
SOURCE = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" + SING +
          "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
          "Note: Source stepping completed\n")


def test_an_operating_point_recovered_by_stepping_is_not_a_failure():
    from zapla.char.spice import failure
    assert failure(0, "qdd = -1e-11\n", SING + GMIN) is None
    assert failure(0, "qdd = -1e-11\n", "Note: Starting dynamic gmin stepping\n" + SOURCE) is None
    assert failure(0, "", "") is None


@pytest.mark.parametrize("stdout,stderr,rc", [
    ("", SING, 0),                                    # never recovered
    ("", GMIN + SING, 0),                             # met after the operating point was found
    (GMIN, SING, 0),                                  # recovered in the other stream only
    ("", SING + GMIN, 1),                             # a non-zero exit
    ("", "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0),
    ("", "Error: simulation(s) aborted\n", 0),
    ("", "doAnalyses: OP failed\n", 0),
    ("Error on line 12 :\n", "", 0)], ids=["never", "after", "other_stream", "exit", "timestep",
                                           "aborted", "op_failed", "deck_line"])
def test_each_ngspice_failure_is_read(stdout, stderr, rc):
    from zapla.char.spice import failure
    assert failure(rc, stdout, stderr)
