"""The figures list (zapla/figures.py, reports/figures.md): every declared figure has a measured
value, the committed list shows every not-met figure's value as just measured, a met figure that
regresses fails, a value moved past its target moves the figure to the not-met table, and a
missing or unparsable source is an error that names the figure and the file."""
import json
from dataclasses import replace

import pytest

from zapla import figures as F


@pytest.fixture(scope="module")
def measured():
    return F.measure_all()


def test_every_figure_has_a_measured_value(measured):
    values, errors = measured
    assert not errors, errors
    assert set(values) == set(F.BY_KEY)


def test_keys_unique_and_ops_known():
    assert len(F.BY_KEY) == len(F.FIGURES)
    assert all(f.op in F.OPS for f in F.FIGURES)


def test_list_is_honest_and_met_figures_stay_met(measured):
    """Not met: the committed value equals the one just measured. Met: still met."""
    values, errors = measured
    assert F.REPORT.exists(), "no reports/figures.md: run make figures and commit it"
    assert F.audit(F.read_report(F.REPORT.read_text()), values, errors) == []


# --- the list's own logic, on sources made here -------------------------------------------------
def _fig(**kw):
    base = dict(key="x", what="a thing", op="<=", target=1.0, unit="um2", source="r/a.json",
                path="cell.area", origin="test", made_by="make test")
    base.update(kw)
    return F.Figure(**base)


def _write(root, value, name="r/a.json"):
    p = root / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"cell": {"area": value}}))


@pytest.mark.parametrize("op,target,inside,past", [("<=", 1.0, 1.0, 1.0001), ("<", 10.0, 9.99, 10.0),
                                                   (">=", 13.0, 13.0, 12.99), (">", 0.5, 0.51, 0.5)])
def test_value_past_its_target_moves_to_not_met(tmp_path, op, target, inside, past):
    fig = _fig(op=op, target=target)
    _write(tmp_path, inside)
    v, e = F.measure_all(tmp_path, (fig,))
    assert not e and F.split(v, (fig,)) == ([fig], [])
    _write(tmp_path, past)
    v, e = F.measure_all(tmp_path, (fig,))
    assert F.split(v, (fig,)) == ([], [fig])
    text = F.report(v, (fig,))
    assert F.read_report(text) == {"x": ("not met", F.fmt(past))}
    assert "## Not met (1)" in text and "## Met (0)" in text


def test_met_figure_that_regresses_fails(tmp_path):
    fig = _fig(key="tmrdff_area")          # a declared key, so the audit knows it
    _write(tmp_path, 0.9)
    v, e = F.measure_all(tmp_path, (fig,))
    committed = F.read_report(F.report(v, (fig,)))
    assert F.audit(committed, v, e, (fig,)) == []
    _write(tmp_path, 1.2)
    v, e = F.measure_all(tmp_path, (fig,))
    bad = F.audit(committed, v, e, (fig,))
    assert len(bad) == 1 and "REGRESSED" in bad[0], bad


def test_stale_not_met_value_fails(tmp_path):
    """A not-met figure whose list value differs from the measurement (even better, still not
    met) makes the list dishonest; so does a not-met figure that became met."""
    fig = _fig(key="tmrdff_area")
    _write(tmp_path, 1.5)
    v, e = F.measure_all(tmp_path, (fig,))
    committed = F.read_report(F.report(v, (fig,)))
    for now in (1.4, 0.9):
        _write(tmp_path, now)
        v, e = F.measure_all(tmp_path, (fig,))
        bad = F.audit(committed, v, e, (fig,))
        assert len(bad) == 1 and "just measured" in bad[0], bad


def test_figure_missing_from_the_list_fails(tmp_path):
    fig = _fig(key="tmrdff_area")
    _write(tmp_path, 0.5)
    v, e = F.measure_all(tmp_path, (fig,))
    assert "not in reports/figures.md" in F.audit({}, v, e, (fig,))[0]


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
        (tmp_path / "r").mkdir()
        (tmp_path / "r" / "a.json").write_text(content)
    with pytest.raises(F.FigureError) as e:
        F.measure(fig, tmp_path)
    assert "my_fig" in str(e.value) and "r/a.json" in str(e.value) and words in str(e.value)
    values, errors = F.measure_all(tmp_path, (fig,))
    assert values == {} and len(errors) == 1
    assert F.split(values, (fig,)) == ([], [fig])            # not met, never dropped
    assert "| my_fig | a thing | no value |" in "\n".join(F.not_met_table(values, (fig,)))


def test_make_figures_writes_nothing_on_a_bad_source(tmp_path, capsys):
    out = tmp_path / "figures.md"
    good, bad = _fig(key="good"), _fig(key="bad", source="nowhere.json")
    _write(tmp_path, 0.5)
    assert F.main([], tmp_path, (good, bad), out) == 1
    assert not out.exists()
    err = capsys.readouterr().err
    assert "bad: nowhere.json is missing" in err
    assert F.main(["--not-met"], tmp_path, (good, bad), out) == 1       # .ci/run: printed, and fails
    assert "| bad | a thing | no value |" in capsys.readouterr().out
    assert F.main([], tmp_path, (good,), out) == 0 and out.exists()
