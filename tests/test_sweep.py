"""The shape sweep (specification 7.2): every personality inside the stated limits builds and signs
off, and one just past each limit is refused naming it.

`make sweep-ci` (in make test, beside the other stages) runs the CI subset; `make sweep` (in make)
the full sweep. These tests read build/sweep/results.json, which either writes, check the subset
holds what the specification asks of it, and plant a failure into each term of the verdict."""
import json

import pytest

from zapla.pla import macro as M
from zapla.pla import sweep as S
from zapla.pla.minimise import minimise
from zapla.pla.personality import parse_pla


@pytest.fixture(scope="module")
def results():
    if not S.RESULTS.exists():
        pytest.fail("no build/sweep/results.json: run `make sweep-ci` first")
    return json.loads(S.RESULTS.read_text())


def test_ci_subset_holds_every_corner_of_the_limits():
    shapes, sign = S.ci()
    inside = [s for s in shapes if not S.stated_limit(s)]
    assert len(inside) >= 60
    assert {s.n_in for s in inside} >= {1, M.MAX_IN}
    assert {s.n_out for s in inside} >= {1, M.MAX_OUT_TMR}
    assert {s.n_terms for s in inside} >= {1, M.MAX_TERMS}
    assert any(s.n_in == M.MAX_IN and s.n_out == M.MAX_OUT_TMR and s.n_terms == M.MAX_TERMS
               for s in inside)
    assert {(s.density, s.variant, s.tmr) for s in inside} == set(S.COMBOS)
    assert len(sign) >= 6 and sign <= {s.name for s in inside}
    past = {S.stated_limit(s) for s in shapes} - {None}
    assert past == set(S.REFUSAL), past                # one shape past every stated limit


def test_full_sweep_covers_every_pair_and_term_count():
    shapes = S.full()
    inside = [s for s in shapes if not S.stated_limit(s)]
    assert len(inside) == len(shapes)
    assert {(s.n_in, s.n_out) for s in shapes} == {(i, o) for i in range(1, M.MAX_IN + 1)
                                                   for o in range(1, M.MAX_OUT + 1)}
    assert {s.n_terms for s in shapes} == set(range(1, M.MAX_TERMS + 1))
    assert set(S.corners()) <= set(shapes)


@pytest.mark.parametrize("shape", [S.Shape(1, 9, 2, "dense", "blair", True),
                                   S.Shape(4, 3, 8, "sparse", "condeval", False),
                                   S.Shape(16, 9, 38, "sparse", "condeval", True),
                                   S.Shape(6, 1, 32, "dense", "condeval", True)],
                         ids=lambda s: s.name)
def test_personality_minimises_to_its_term_count(shape):
    q, res = minimise(parse_pla(S.personality_text(shape, S.SEED)), exact=False)
    assert len(res.cubes) == shape.n_terms


def test_ci_sweep_every_shape_built_and_signed_off(results):
    shapes, sign = S.ci()
    got = results["shapes"]
    missing = {s.name for s in shapes} - set(got)
    assert not missing, f"shapes of the CI subset not in the results: {sorted(missing)}"
    bad = {n: got[n] for n in (s.name for s in shapes) if not got[n]["pass"]}
    assert not bad, bad
    for n in sign:
        assert got[n]["drc"] == "0 items" and got[n]["lvs"] == "match", got[n]
    for s in shapes:
        r = got[s.name]
        if S.stated_limit(s):
            assert not r["built"] and S.REFUSAL[r["limit"]].search(r["refusal"]), r
        else:
            assert r["built"] and r["terms_built"] == s.n_terms and r["area_um2"] > 0, r
    assert results["pass"]


def test_run_removes_passing_layouts_and_survives_a_refusal(tmp_path):
    """The full sweep keeps only report.md of a passing shape; a refused shape has no macro to
    remove (this once stopped the sweep at its end)."""
    inside = S.Shape(1, 1, 1, "sparse", "blair", False)
    res = S.run([S.outside()[0], inside], set(), keep=False, root=tmp_path)
    assert res["pass"] and res["tried"] == 2 and res["built"] == 1 and res["outside_refused"] == 1
    assert [p.name for p in (tmp_path / inside.name / "macro").iterdir()] == ["report.md"]


def test_one_failing_shape_fails_the_sweep(tmp_path, monkeypatch):
    """Among shapes that pass, one inside the limits that fails alone fails the sweep and its
    fraction; so does one past a limit that is built."""
    shapes = S.corners()[:3] + S.outside()[:1]

    def fake(bad):
        def run_shape(s, sign, root):
            r = {**S._row(s, sign), **(PAST if s.n_in > M.MAX_IN else INSIDE),
                 "n_terms": s.n_terms, "terms_built": s.n_terms, "signoff": sign}
            r.update(bad.get(s.name, {}))
            r["pass"] = S.verdict(r)
            return r
        return run_shape
    monkeypatch.setattr(S, "run_shape", fake({}))
    assert S.run(shapes, set(), keep=True, root=tmp_path)["pass"]
    monkeypatch.setattr(S, "run_shape", fake({shapes[1].name: {"exit": 1}}))
    res = S.run(shapes, set(), keep=True, root=tmp_path)
    assert not res["pass"] and res["built_fraction"] == round(2 / 3, 4)
    monkeypatch.setattr(S, "run_shape", fake({shapes[3].name: {"built": True, "exit": 0}}))
    res = S.run(shapes, set(), keep=True, root=tmp_path)
    assert not res["pass"] and res["built_fraction"] == 1.0 and res["outside_refused"] == 0


# the verdict, each of its terms planted just past its side
INSIDE = {"limit": None, "built": True, "exit": 0, "n_terms": 5, "terms_built": 5,
          "signoff": True, "drc": "0 items", "lvs": "match"}
PAST = {"limit": f"at most {M.MAX_IN} inputs", "built": False, "exit": 2, "n_terms": 1,
        "signoff": False, "refusal": f"zapla build: x.pla: {M.MAX_IN + 1} inputs, at most {M.MAX_IN}"}


def test_verdict_passes_a_clean_shape_and_a_refusal_by_its_limit():
    assert S.verdict(INSIDE) and S.verdict(PAST)


@pytest.mark.parametrize("change", [
    {"built": False, "exit": 2, "refusal": "zapla build: x.pla: no D stack"},   # refused inside
    {"exit": 1},                                                                   # build failed
    {"terms_built": 4},                                                            # one term fewer
    {"terms_built": 6},                                                            # one term more
    {"drc": "1 items"},                                                            # one DRC item
    {"lvs": "mismatch"}], ids=["refused", "exit1", "terms-1", "terms+1", "drc1", "lvs"])
def test_verdict_fails_an_inside_shape(change):
    assert not S.verdict({**INSIDE, **change})


@pytest.mark.parametrize("change", [
    {"built": True, "exit": 0, "refusal": ""},                                     # past, built
    {"refusal": f"zapla build: x.pla: {M.MAX_TERMS + 1} product terms after minimisation, "
                f"at most {M.MAX_TERMS}"}],                                        # other limit
    ids=["built", "wrong-limit"])
def test_verdict_fails_a_shape_past_a_limit(change):
    assert not S.verdict({**PAST, **change})


def test_every_stated_limit_is_in_the_readme():
    from zapla.library import ROOT
    readme = " ".join((ROOT / "README.md").read_text().split())
    for words in (f"at most {M.MAX_IN} inputs", f"{M.MAX_TERMS} product terms",
                  f"{M.MAX_OUT_TMR} outputs"):
        assert words in readme, words


def test_no_personality_has_more_terms_than_the_sweep_reaches():
    """max_terms is the most any personality of a shape has after minimisation (so the sweep
    leaves no term count out): random personalities of few inputs never exceed it."""
    import random
    from zapla.pla.personality import format_pla, Personality
    rng = random.Random(7)
    for n_in in range(1, 5):
        for n_out in range(1, 4):
            for _ in range(15):
                cubes = [("".join(rng.choice("01-") for _ in range(n_in)),
                          "".join(rng.choice("01") for _ in range(n_out)))
                         for _ in range(rng.randint(1, 2 ** n_in + 2))]
                p = parse_pla(format_pla(Personality(n_in, n_out, cubes, "fd")))
                q, res = minimise(p, exact=True)
                assert len(res.cubes) <= S.max_terms(n_in, n_out, limits=False), cubes
