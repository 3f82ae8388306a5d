"""The figures list (zapla/figures.py, reports/figures.md) and the specification it cites
(docs/specification.md): every declaration stands (sections exist, keys once, paths the flow
writes); every target is stated once, in its own section; a row is built exactly when its
evidence is there (a MACRO taken out brings it back, evidence planted takes it out); a met figure
or built row that regresses fails the audit; bad declarations write nothing. Whether the committed
list matches this run is make test's last step (`python -m zapla.figures --audit`), after every
test has written its records."""
import json
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from zapla import figures as F

ROOT = F.ROOT
SHARED_REFERENCE = ROOT.parent / "shared" / "reference"


@pytest.fixture(scope="module")
def sections():
    return F.spec_sections()


def test_declarations_stand():
    assert F.check_declarations() == []


def test_every_target_stated_once_in_its_section(sections):
    """`key` op target unit, once in the whole specification, in the section the figure cites,
    with the figure's own comparison, target and unit."""
    text = (ROOT / F.SPEC).read_text()
    for f in F.FIGURES:
        assert text.count(f"`{f.key}`") == 1, f"{f.key}: stated {text.count(f'`{f.key}`')} times"
        m = re.search(rf"`{f.key}` (<=|<|>=|>) (-?[0-9.]+) (\S+?):", sections[f.section])
        assert m, f"{f.key}: not stated as `key` op target unit: in specification {f.section}"
        assert (m.group(1), float(m.group(2)), m.group(3)) == (f.op, f.target, f.unit), f.key


def test_no_target_in_the_specification_without_a_figure():
    text = (ROOT / F.SPEC).read_text()
    stated = set(re.findall(r"^- `(\w+)` (?:<=|<|>=|>) ", text, re.M))
    assert stated == set(F.BY_KEY), stated ^ set(F.BY_KEY)


def test_every_cell_named_in_its_section(sections):
    cells = [r for r in F.rows() if r.kind == "cell"]
    for r in cells:
        assert f"`{r.key}`" in sections[r.section], f"{r.key}: not named in specification {r.section}"
    named = set(re.findall(r"`(zapla_\w+)`", "".join(v for k, v in sections.items()
                                                  if k.startswith("3."))))
    assert named == {r.key for r in cells}, named ^ {r.key for r in cells}


def test_promised_cells_are_not_drawn_yet():
    """A promised cell that is drawn leaves PROMISED_CELLS (else it is declared twice)."""
    from zapla.cells import CELLS
    assert not set(F.PROMISED_CELLS) & set(CELLS)
    assert not set(F.PROMISED_ARRAY_CELLS) & set(CELLS)


def test_the_kits_six_corners(sections):
    kit = F.kit_corner_names()
    assert len(kit) == 6 and set(F.corner_names()) <= set(kit)
    for c in kit:
        assert c in sections["9"], c


# --- what no project file may hold -----------------------------------------------------------------
def _project_files():
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout.split()
    return [ROOT / p for p in out if (ROOT / p).is_file()]


def test_no_reference_document_by_file_name():
    """Reference documents are cited by title and section, never by file name."""
    assert SHARED_REFERENCE.is_dir(), f"{SHARED_REFERENCE} missing: CI clones beside ../shared"
    names = [p.name for p in SHARED_REFERENCE.glob("*.txt")]
    assert names
    pattern = re.compile("|".join([r"reference/[\w.-]+\.txt", r"\b\d{3}_[0-9a-f]{8,}\.txt\b",
                                   *map(re.escape, names)]))
    hits = []
    for p in _project_files():
        text = p.read_text(errors="replace")
        hits += [f"{p.relative_to(ROOT)}: {m.group(0)}" for m in pattern.finditer(text)]
    assert not hits, hits


def test_no_word_of_how_the_work_is_organised():
    """A limit or a target is the specification's, cited by section, never an issue's."""
    pattern = re.compile(r"\bissues? \d+|\bissue-\d|\bbrief\b|\bhelpers?\b|\breview(?:er|s)?\b", re.I)
    hits = []
    for p in _project_files():
        for n, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
            if pattern.search(line):
                hits.append(f"{p.relative_to(ROOT)}:{n}: {line.strip()[:80]}")
    assert not hits, hits


def test_nothing_reads_home():
    """CI runs with an empty HOME: no project file reads it or writes under it."""
    pattern = re.compile(r"Path\.home\(|expanduser\(|environ(?:\.get)?\(?\[?[\"']HOME[\"']|\$HOME\b|\$\{HOME\}|[\s\"']~/")
    hits = []
    for p in _project_files():
        if p.suffix in (".py", ".tcl", ".ys", ".sh", "") or p.name in ("Makefile", "run"):
            text = p.read_text(errors="replace")
            hits += [f"{p.relative_to(ROOT)}: {m.group(0)}" for m in pattern.finditer(text)
                     if p.name != "test_figures.py"]
    assert not hits, hits


# --- rows follow their evidence, in scratch copies -------------------------------------------------
def _copy_evidence(row, dst: Path) -> None:
    for ev in row.evidence:
        for p in ev.paths():
            if (ROOT / p).is_file():
                (dst / p).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(ROOT / p, dst / p)


def _one(key):
    return next(r for r in F.rows() if r.key == key)


@pytest.mark.proves("fault_row_evidence")
def test_removed_macro_brings_its_row_back(tmp_path):
    row = _one("zapla_inv_1")
    _copy_evidence(row, tmp_path)
    st = F.measure_all(tmp_path, (), (row,))
    assert row.key not in st.unbuilt, st.unbuilt.get(row.key)
    lef = tmp_path / F.LIBRARY_LEF
    text = lef.read_text()
    start = text.index("MACRO zapla_inv_1\n")
    lef.write_text(text[:start] + text[text.index("END zapla_inv_1\n", start) + 16:])
    st = F.measure_all(tmp_path, (), (row,))
    assert st.unbuilt[row.key] == ["no MACRO zapla_inv_1 in lef/zapla.lef"]
    table = "\n".join(F.not_met_table(st, (), (row,)))
    assert "| zapla_inv_1 | cell |" in table and "Not built (1)" in table


def test_planted_evidence_takes_a_cell_out_of_the_table(tmp_path):
    row = _one("zapla_and2_1")
    assert row.key in F.measure_all(ROOT, (), (row,)).unbuilt
    (tmp_path / "lef").mkdir()
    (tmp_path / F.LIBRARY_LEF).write_text("MACRO zapla_and2_1\nEND zapla_and2_1\n")
    for p in F.Liberty("zapla_and2_1").paths():
        (tmp_path / p).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / p).write_text('library (x) {\n  cell ("zapla_and2_1") {\n  }\n}\n')
    for check in ("drc", "lvs", "xor", "functional"):
        p = tmp_path / "build" / "results" / f"{check}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps({"zapla_and2_1": {"clean": True}}))
    st = F.measure_all(tmp_path, (), (row,))
    assert row.key not in st.unbuilt, st.unbuilt[row.key]
    assert "zapla_and2_1" not in "\n".join(F.not_met_table(st, (), (row,)))
    # one verdict not clean: back in the table, naming it
    (tmp_path / "build" / "results" / "lvs.json").write_text(json.dumps({"zapla_and2_1": {"clean": False}}))
    st = F.measure_all(tmp_path, (), (row,))
    assert st.unbuilt[row.key] == ["build/results/lvs.json zapla_and2_1.clean is False, not True"]


def test_planted_evidence_takes_a_feature_out_of_the_table(tmp_path):
    """`make corners`: its make target, a Liberty at each of the kit's six corners, a passing
    record; each taken away alone brings the row back."""
    row = _one("make_corners")
    (tmp_path / "Makefile").write_text("corners: setup\n\t@true\n")
    for p in row.evidence[1].paths():
        (tmp_path / p).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / p).write_text("library (zapla) {\n}\n")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "corners.json").write_text(json.dumps({"pass": True}))
    assert row.key not in F.measure_all(tmp_path, (), (row,)).unbuilt
    for undo, why in [(lambda: (tmp_path / "Makefile").write_text("corner: setup\n"),
                       "no make target 'corners'"),
                      (lambda: (tmp_path / "lib" / "zapla_fast_1p65V_m40C.lib").unlink(),
                       "lib/zapla_fast_1p65V_m40C.lib is missing"),
                      (lambda: (tmp_path / "reports" / "corners.json").write_text('{"pass": 1}'),
                       "reports/corners.json pass is 1, not True")]:
        undo()
        assert why in F.measure_all(tmp_path, (), (row,)).unbuilt[row.key]


def test_record_needs_its_test_to_exist(tmp_path):
    rec = F.Record("fault_x")
    p = tmp_path / "build" / "records" / "fault_x.json"
    p.parent.mkdir(parents=True)
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_a.py").write_text("def test_b():\n    pass\n")
    p.write_text(json.dumps({"holds": True, "tests": ["tests/test_a.py::test_b[x]"]}))
    assert rec.lacks(tmp_path) is None
    p.write_text(json.dumps({"holds": False, "tests": ["tests/test_a.py::test_b"]}))
    assert "failed" in rec.lacks(tmp_path)
    p.write_text(json.dumps({"holds": True, "tests": ["tests/test_a.py::test_gone"]}))
    assert "not a test of the suite" in rec.lacks(tmp_path)


def test_option_evidence_reads_the_command():
    assert F.Option("build", "--variant", "blair").lacks(ROOT) is None
    assert "does not accept 'nokit'" in F.Option("build", "--variant", "nokit").lacks(ROOT)
    assert "no option --nope" in F.Option("build", "--nope").lacks(ROOT)
    assert "no command" in F.Option("nope").lacks(ROOT)


# --- the list's own logic, on sources made here ------------------------------------------------
def _spec(root, *numbers):
    (root / "docs").mkdir(exist_ok=True)
    (root / F.SPEC).write_text("".join(f"## {n} Part\ntext\n" for n in numbers))


def _fig(**kw):
    base = dict(key="x", what="a thing", op="<=", target=1.0, unit="um2",
                source="build/results/cells.json", path="cell.area", section="1")
    base.update(kw)
    return F.Figure(**base)


def _write(root, value, name="build/results/cells.json"):
    p = root / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"cell": {"area": value}}))


@pytest.mark.parametrize("op,target,inside,past", [("<=", 1.0, 1.0, 1.0001), ("<", 10.0, 9.99, 10.0),
                                                   (">=", 13.0, 13.0, 12.99), (">", 0.5, 0.51, 0.5)])
def test_value_past_its_target_moves_to_not_met(tmp_path, op, target, inside, past):
    fig = _fig(op=op, target=target)
    _write(tmp_path, inside)
    st = F.measure_all(tmp_path, (fig,), ())
    assert not st.errors and F.split(st, (fig,)) == ([fig], [])
    _write(tmp_path, past)
    st = F.measure_all(tmp_path, (fig,), ())
    assert F.split(st, (fig,)) == ([], [fig])
    text = F.report(st, (fig,), ())
    assert F.read_report(text) == {"x": ("not met", F.fmt(past))}
    assert "### Figures not met (1)" in text and "### Figures met (0)" in text


@pytest.mark.proves("fault_one_figure_past")
@pytest.mark.parametrize("op,target,past", [("<=", 1.0, 1.0001), (">=", 13.0, 12.99)])
def test_one_figure_past_its_target_alone(tmp_path, op, target, past):
    """Five figures on one source, all met; one moved just past its target: it alone is not
    met, and the audit names it alone."""
    figs = tuple(_fig(key=f"f{i}", op=op, target=target, path=f"c{i}.v") for i in range(5))
    src = tmp_path / "build" / "results" / "cells.json"
    src.parent.mkdir(parents=True)
    src.write_text(json.dumps({f"c{i}": {"v": target} for i in range(5)}))
    st = F.measure_all(tmp_path, figs, ())
    committed = F.read_report(F.report(st, figs, ()))
    assert F.split(st, figs)[1] == []
    src.write_text(json.dumps({f"c{i}": {"v": past if i == 3 else target} for i in range(5)}))
    st = F.measure_all(tmp_path, figs, ())
    assert F.split(st, figs)[1] == [figs[3]]
    bad = F.audit(committed, st, figs, ())
    assert len(bad) == 1 and bad[0].startswith("f3: REGRESSED"), bad


@pytest.mark.proves("fault_figure_regress")
def test_met_figure_that_regresses_fails(tmp_path):
    fig = _fig(key="tmrdff_area")
    _write(tmp_path, 0.9)
    st = F.measure_all(tmp_path, (fig,), ())
    committed = F.read_report(F.report(st, (fig,), ()))
    assert F.audit(committed, st, (fig,), ()) == []
    _write(tmp_path, 1.2)
    st = F.measure_all(tmp_path, (fig,), ())
    bad = F.audit(committed, st, (fig,), ())
    assert len(bad) == 1 and "REGRESSED" in bad[0], bad


def test_built_row_that_loses_its_evidence_fails_the_audit(tmp_path):
    row = F.Row("r", "feature", "a thing", "1", (F.Verdict("build/results/cells.json", "cell.ok"),))
    p = tmp_path / "build" / "results" / "cells.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps({"cell": {"ok": True}}))
    st = F.measure_all(tmp_path, (), (row,))
    committed = F.read_report(F.report(st, (), (row,)))
    assert committed == {"r": ("built", "built")} and F.audit(committed, st, (), (row,)) == []
    p.write_text(json.dumps({"cell": {"ok": False}}))
    st = F.measure_all(tmp_path, (), (row,))
    bad = F.audit(committed, st, (), (row,))
    assert len(bad) == 1 and bad[0].startswith("r: REGRESSED"), bad
    # and the other way: a row listed as not built whose evidence came is a stale list
    committed = F.read_report(F.report(st, (), (row,)))
    p.write_text(json.dumps({"cell": {"ok": True}}))
    bad = F.audit(committed, F.measure_all(tmp_path, (), (row,)), (), (row,))
    assert len(bad) == 1 and "its evidence is all there" in bad[0], bad


def test_stale_not_met_value_fails(tmp_path):
    """A not-met figure whose list value differs from the measurement (even better, still not
    met) makes the list untrue; so does a not-met figure that became met."""
    fig = _fig(key="tmrdff_area")
    _write(tmp_path, 1.5)
    st = F.measure_all(tmp_path, (fig,), ())
    committed = F.read_report(F.report(st, (fig,), ()))
    for now in (1.4, 0.9):
        _write(tmp_path, now)
        bad = F.audit(committed, F.measure_all(tmp_path, (fig,), ()), (fig,), ())
        assert len(bad) == 1 and "just measured" in bad[0], bad


def test_figure_waits_for_the_rows_it_needs(tmp_path):
    """A figure needing an unbuilt row is 'not built' (no error); once the row is built, a
    missing source is an error."""
    row = F.Row("r", "feature", "a thing", "1", (F.Verdict("build/results/cells.json", "cell.ok"),))
    fig = _fig(key="y", source="build/macros/results.json", path="a.b", needs=("r",))
    st = F.measure_all(tmp_path, (fig,), (row,))
    assert not st.errors and st.unbuilt["y"] == ["needs r"]
    assert "| y | a thing | not built |" in "\n".join(F.not_met_table(st, (fig,), (row,)))
    p = tmp_path / "build" / "results" / "cells.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps({"cell": {"ok": True}}))
    st = F.measure_all(tmp_path, (fig,), (row,))
    assert len(st.errors) == 1 and "y: build/macros/results.json is missing (run make macros)" in st.errors[0]


def test_figure_missing_from_the_list_fails(tmp_path):
    fig = _fig(key="tmrdff_area")
    _write(tmp_path, 0.5)
    st = F.measure_all(tmp_path, (fig,), ())
    assert "not in reports/figures.md" in F.audit({}, st, (fig,), ())[0]


@pytest.mark.parametrize("content,words", [
    (None, "is missing"),
    ("{not json", "is not JSON"),
    (json.dumps({"cell": {}}), "has no key 'cell.area'"),
    (json.dumps({"cell": {"area": "small"}}), "not a number"),
    (json.dumps({"cell": {"area": None}}), "not a number"),
    (json.dumps({"cell": {"area": True}}), "not a number"),
    (json.dumps({"cell": {"area": float("nan")}}), "not a number"),
])
def test_bad_source_names_figure_and_file(tmp_path, content, words):
    fig = _fig(key="my_fig")
    if content is not None:
        p = tmp_path / fig.source
        p.parent.mkdir(parents=True)
        p.write_text(content)
    with pytest.raises(F.FigureError) as e:
        F.measure(fig, tmp_path)
    assert "my_fig" in str(e.value) and fig.source in str(e.value) and words in str(e.value)
    st = F.measure_all(tmp_path, (fig,), ())
    assert st.values == {} and len(st.errors) == 1
    assert F.split(st, (fig,)) == ([], [fig])            # not met, never dropped
    assert "| my_fig | a thing | no value |" in "\n".join(F.not_met_table(st, (fig,), ()))


# --- bad declarations: an error naming it, and nothing written ---------------------------------------
@pytest.mark.parametrize("figs,rows,words", [
    ((_fig(key="a"), _fig(key="a")), (), "a: declared twice"),
    ((_fig(key="a"),), (F.Row("a", "feature", "x", "1", (F.Target("all"),)),), "a: declared twice"),
    ((_fig(key="a", section="7.3"),), (), "a: cites specification 7.3, which"),
    ((), (F.Row("r", "fault", "x", "2.1", (F.Target("all"),)),), "r: cites specification 2.1"),
    ((_fig(key="a", source="build/result/cells.json"),), (),
     "a: build/result/cells.json is not a file the flow writes"),
    ((), (F.Row("r", "feature", "x", "1", (F.Verdict("build/macro/results.json", "pass"),)),),
     "r: build/macro/results.json is not a file the flow writes"),
    ((), (F.Row("r", "cell", "x", "1", (F.Lef("lef/zapla_cells.lef", "zapla_x"),)),),
     "r: lef/zapla_cells.lef is not a file the flow writes"),
    ((_fig(key="a", needs=("nothing",)),), (), "a: needs 'nothing', which is not a declared row"),
    ((), (F.Row("r", "wish", "x", "1", (F.Target("all"),)),), "r: unknown kind 'wish'"),
])
def test_bad_declaration_named_and_nothing_written(tmp_path, capsys, figs, rows, words):
    _spec(tmp_path, "1")
    _write(tmp_path, 0.5)
    out = tmp_path / "figures.md"
    assert F.main([], tmp_path, figs, rows, out) == 1
    assert not out.exists()
    err = capsys.readouterr().err
    assert words in err and "nothing written" in err, err
    assert F.main(["--not-met"], tmp_path, figs, rows, out) == 1       # .ci/run: fails too


def test_make_figures_writes_nothing_on_a_bad_source(tmp_path, capsys):
    _spec(tmp_path, "1")
    out = tmp_path / "figures.md"
    good, bad = _fig(key="good"), _fig(key="bad", source="build/macros/results.json")
    _write(tmp_path, 0.5)
    assert F.main([], tmp_path, (good, bad), (), out) == 1
    assert not out.exists()
    err = capsys.readouterr().err
    assert "bad: build/macros/results.json is missing" in err
    assert F.main(["--not-met"], tmp_path, (good, bad), (), out) == 1   # .ci/run: printed, and fails
    assert "| bad | a thing | no value |" in capsys.readouterr().out
    assert F.main([], tmp_path, (good,), (), out) == 0 and out.exists()
