"""Planted faults that need the product rebuilt: each is a patch under tests/faults/ applied to a copy
of the checkout (tests/fault_copy.py), and each test passes only when the product's own check,
run in the copy, fails on it. The product keeps no switch, constant or results key for them.

- dlychain_no_delay.patch: zapla_dlychain drawn as one inverter. The critical-path bench must go
  wrong at tt and ss, and an extracted 16-input macro must be wrong at ss at a clock that the same
  macro with the shipped chain meets. Both are listed misses (RACE_MISSES): with the driver
  column neither goes wrong, and a stale listing fails.
- and_plane_literal_dropped.patch: one AND-plane '1' made '-' after verification. The macro's
  truth table at tt must show the wrong row.
- tmrdff_copy2_clock_on_vss.patch: zapla_tmrdff's copy X2 clocked by VSS. The plain logic test
  passes; single-copy injection must flag it.

Bad input: a patch that does not apply, lacks its header, changes nothing or changes a file the
check does not read fails its test naming the patch.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fault_copy import FAULTS, ROOT, Planted, PatchError, header, last_json, run_checkout, touched

TT, SS = "typ_1p20V_25C", "slow_1p08V_125C"
NO_DELAY = FAULTS / "dlychain_no_delay.patch"
AND_LITERAL = FAULTS / "and_plane_literal_dropped.patch"
CLOCK_CUT = FAULTS / "tmrdff_copy2_clock_on_vss.patch"

# The race in a whole extracted macro (tests/cases/race_16in.pla, one product of all 16 inputs,
# the longest product line zapla tiles) does not latch a wrong value at a slow clock: cut rises
# to about VDD/2 before a has risen, then a, still rising through the half-open pull-up, pulls
# cut back through the NOR, and the product arrives late. Clocked at ss in steps of 0.1-0.2 ns,
# the shipped chain passed every period from 3.0 ns up and the chain without delay failed up to
# 3.4 ns (the runs that set this period, with the earlier in-product 0-stage chain); the check
# clocks both at RACE_PERIOD, between the two, over the first RACE_ROWS rows (row 0 is the one
# true row, the others false).
# Listed misses: the pitch-matched driver column does not lose the race behind a chain without
# delay stage. Its a has no route (it abuts its driver) and the column's delayed clock comes
# through one inverter loaded by every line's NOR, so a is past the NOR's threshold before clkd
# falls (the bench of this change: the slices of 2 and 8 lines, 0-stage chain, correct at tt and
# ss; race_16in at ss at RACE_PERIOD correct). Each test passes only while its fault is still
# missed, and its record holds false with this reason (the fault's row stays unbuilt).
RACE_MISSES = {
    "fault_race_bench": "with the driver column a chain without delay stage wins the race (the "
                        "column's a is past the NOR's threshold before clkd falls)",
    "fault_race_macro": "with the driver column a chain without delay stage wins the race in the "
                        "race_16in macro at ss as well",
}
RACE_CASE = "tests/cases/race_16in.pla"
RACE_PERIOD = 3.2     # ns
RACE_ROWS = 16


def _judge(request, key: str, caught: bool, why: str) -> None:
    """A fault caught proves its row, unless it is a listed miss (then the listing is stale: a
    failure); a fault missed fails, unless it is listed (then the test passes, the row stays
    unbuilt with the listed reason)."""
    from conftest import listed_miss
    if key in RACE_MISSES:
        assert not caught, f"{key} is listed as a miss but the check caught it: drop the listing"
        listed_miss(request, key, RACE_MISSES[key])
        return
    assert caught, why


# --- the critical-path bench ----------------------------------------------------------------------
@pytest.mark.proves("fault_race_bench")
def test_no_delay_chain_fails_the_critical_path(tmp_path, request):
    """The bench (condeval, extracted, 200 MHz) with the copy's zapla_dlychain re-drawn and
    re-extracted; the other parts' extractions (the driver column's slice among them) are the
    checkout's (the patch changes none of them). The shipped chain's verdicts are
    tests/test_array_bench.py's."""
    p = Planted(NO_DELAY, tmp_path / "copy")
    p.share_build(*(f"pex/{c}.pex.spice" for c in ("zapla_pdrv", "zapla_condeval", "zapla_ifc",
                                                   "zapla_outbuf", "zapla_inv_2")),
                  "array_pex/zapla_and_line.pex.spice", "array_pex/zapla_or_line.pex.spice",
                  "array_pex/zapla_benchslice_condeval.pex.spice",
                  "array_pex/zapla_benchslice_blair.pex.spice")
    got = last_json(p.run(
        "import json\n"
        "from zapla import library\n"
        "from zapla.char import array_bench as ab, run\n"
        "library.make_cells(['zapla_dlychain'])\n"
        "run.run_pex(['zapla_dlychain'])\n"
        "pex = run.pex_path('zapla_dlychain').read_text()\n"
        "devices = sum(1 for l in pex.splitlines() if l[:1] in 'XM' and 'sg13_lv_' in l)\n"
        f"res = {{c: ab.run('condeval', c) for c in ({TT!r}, {SS!r})}}\n"
        "print(json.dumps({'devices': devices,\n"
        "                  'ok': {c: r.ok for c, r in res.items()},\n"
        "                  'outs': {c: r.outs for c, r in res.items()}}))\n",
        "the critical-path bench"))
    assert got["devices"] == 2, f"the patched chain should be one inverter: {got}"
    caught = all(got["ok"][c] is False for c in (TT, SS))
    _judge(request, "fault_race_bench", caught,
           f"a chain without delay passed the critical path: {got['ok']} {got['outs']}")


# --- the macro's truth table ------------------------------------------------------------------------
def _race_code(out: Path) -> str:
    return ("import json\n"
            "from pathlib import Path\n"
            "from zapla.pla import macro as M, macro_char as C\n"
            f"out = Path({str(out)!r})\n"
            f"m = M.build(Path({RACE_CASE!r}), out, 'zapla_race')\n"
            "pex = C.extract_macro(m, out)\n"
            f"run = C.truth_run(m, pex, {SS!r}, list(range({RACE_ROWS})), out / 'spice', 'race',\n"
            f"                  period={RACE_PERIOD})\n"
            f"v = C.truth_verdict(m, {SS!r}, [run])\n"
            "print(json.dumps({'bad': v['bad'], 'rows': v['rows']}))\n")


@pytest.mark.proves("fault_race_macro")
def test_no_delay_chain_fails_the_macro_at_ss(tmp_path, request):
    """race_16in built, extracted and clocked at ss at RACE_PERIOD twice at once: from the copy
    (chain without delay) and from the checkout (the shipped chain). The race is caught only if
    the shipped chain passes the same clock: else the period is simply too short for the macro."""
    p = Planted(NO_DELAY, tmp_path / "copy")
    with ThreadPoolExecutor(2) as ex:
        bad = ex.submit(p.run, _race_code(tmp_path / "race"), "the race_16in macro")
        ref = ex.submit(run_checkout, _race_code(tmp_path / "race_ref"), "the race_16in macro")
        bad, ref = last_json(bad.result()), last_json(ref.result())
    assert ref["rows"] == bad["rows"] == RACE_ROWS, (ref, bad)
    assert not ref["bad"], f"the shipped chain fails at {RACE_PERIOD} ns at ss: {ref['bad'][:3]}"
    _judge(request, "fault_race_macro", bool(bad["bad"]),
           f"the chain without delay passed at {RACE_PERIOD} ns at ss (race not shown)")


@pytest.mark.proves("fault_and_plane")
def test_and_plane_literal_dropped_fails_the_truth_table(tmp_path):
    """fault_and_2x1 (y0 = x0 & x1) built in the copy, extracted, its truth table at tt: the
    dropped literal makes y0 = x1, wrong at row 01."""
    p = Planted(AND_LITERAL, tmp_path / "copy")
    got = last_json(p.run(
        "import json\n"
        "from pathlib import Path\n"
        "from zapla.pla import macro as M, macro_char as C\n"
        f"out = Path({str(tmp_path / 'macro')!r})\n"
        "m = M.build(Path('tests/cases/fault_and_2x1.pla'), out, 'zapla_fault_and')\n"
        "pex = C.extract_macro(m, out)\n"
        f"v = C.truth_table(m, pex, {TT!r}, out / 'spice')\n"
        "print(json.dumps({'bad': v['bad'], 'rows': v['rows'], 'and_rows': m.and_rows}))\n",
        "the fault_and_2x1 macro"))
    assert got["and_rows"] == ["-1"], f"the patch should drop x0's literal: {got['and_rows']}"
    assert got["rows"] == 4
    assert any("inputs 01" in b for b in got["bad"]), \
        f"a '1' turned into '-' passed the truth-table check: {got['bad']}"


# --- single-copy injection ----------------------------------------------------------------------------
@pytest.mark.proves("fault_tmr_clock_cut")
def test_clock_cut_copy_flagged_by_single_copy_injection(tmp_path):
    """zapla_tmrdff re-drawn and re-extracted in the copy with X2's clock on VSS. The plain logic
    test still passes (two copies outvote the third); single-copy injection (one strike on X0's
    m1, each stored value) must fail: X2 misses the edges whatever it powered up to."""
    p = Planted(CLOCK_CUT, tmp_path / "copy")
    got = last_json(p.run(
        "import json\n"
        "from zapla import library\n"
        "from zapla.char import run, seu\n"
        "library.make_cells(['zapla_tmrdff'])\n"
        "run.run_pex(['zapla_tmrdff'])\n"
        f"ok, outs = seu.logic_test('extracted', {TT!r})\n"
        f"res = seu.single_copy({TT!r}, 'extracted', charges=(seu.QMAX_FC,), copies=(0,),\n"
        "                      nodes=('m1',))\n"
        "print(json.dumps({'logic': ok, 'outs': outs, 'strikes': [s.__dict__ for s in res],\n"
        "                  'ok': [s.ok for s in res]}))\n",
        "single-copy injection on zapla_tmrdff"))
    assert got["logic"], f"the faulty cell must still pass the plain logic test: {got['outs']}"
    assert len(got["ok"]) == 2, got
    assert not all(got["ok"]), f"single-copy injection passed a copy without clock: {got['strikes']}"
    assert not any(s["copies_clocked"] for s in got["strikes"]), got["strikes"]


# --- the patches themselves ---------------------------------------------------------------------------
PATCHES = sorted(FAULTS.glob("*.patch"))


def test_every_patch_is_planted_by_a_test():
    """Each patch under tests/faults/ is named by a test that plants it, and each starts with
    its deliberate-test-bug header naming what it breaks and what must catch it."""
    assert PATCHES, "no patch under tests/faults/"
    sources = "".join(p.read_text() for p in (ROOT / "tests").glob("test_*.py"))
    for patch in PATCHES:
        text = "\n".join(header(patch)).lower()
        assert "what it breaks" in text and "must catch" in text, patch.name
        assert re.search(rf'"{re.escape(patch.name)}"|FAULTS / "{re.escape(patch.name)}"',
                         sources), f"{patch.name}: no test plants it"


@pytest.mark.parametrize("patch", PATCHES, ids=[p.name for p in PATCHES])
def test_patch_applies_to_this_checkout(patch, tmp_path):
    """Every patch still applies (git apply, no fuzz): a product changed under a patch makes
    this fail before the slow tests run, naming the patch."""
    p = Planted(patch, tmp_path / "copy")
    assert all((p.copy / f).is_file() for f in p.files)


def _garbled(patch: Path, tmp_path: Path) -> Path:
    """The patch with one context line changed, so that it no longer matches the product."""
    text = patch.read_text()
    ctx = next(l for l in text.splitlines() if l.startswith(" ") and l.strip())
    out = tmp_path / f"garbled_{patch.name}"
    out.write_text(text.replace(ctx, ctx + "  # not in the product", 1))
    return out


def test_patch_that_does_not_apply_fails_naming_it(tmp_path):
    bad = _garbled(AND_LITERAL, tmp_path)
    with pytest.raises(PatchError, match=re.escape(bad.name) + " does not apply"):
        Planted(bad, tmp_path / "copy")


def test_patch_without_header_or_change_fails_naming_it(tmp_path):
    body = AND_LITERAL.read_text()
    diff = body[body.index("--- a/"):]
    no_header = tmp_path / "no_header.patch"
    no_header.write_text(diff)
    with pytest.raises(PatchError, match="no_header.patch: its first line"):
        Planted(no_header, tmp_path / "c1")
    empty = tmp_path / "empty.patch"
    empty.write_text("Deliberate test bug: changes nothing.\n")
    with pytest.raises(PatchError, match="empty.patch: the patch changes no file"):
        Planted(empty, tmp_path / "c2")
    with pytest.raises(PatchError, match="missing.patch: no such patch"):
        Planted(tmp_path / "missing.patch", tmp_path / "c3")


def test_patch_the_check_does_not_read_fails_naming_it(tmp_path):
    """The AND-plane patch applied, but a run that never imports zapla.pla.macro: the patch
    applies to nothing that run reads, which fails naming the patch."""
    p = Planted(AND_LITERAL, tmp_path / "copy")
    assert touched(AND_LITERAL) == ["zapla/pla/macro.py"]
    with pytest.raises(PatchError, match=r"and_plane_literal_dropped.patch changes zapla/pla/macro.py"):
        p.run("import zapla.tech\nprint('{}')\n", "a run without the macro")


def test_checkout_is_unpatched():
    """The product has none of the planted bugs: each patch's added lines are absent from the
    checkout's files and its removed lines present."""
    for patch in PATCHES:
        blocks = re.split(r"^--- a/\S+\n\+\+\+ b/(\S+)\n", patch.read_text(), flags=re.M)[1:]
        for f, hunks in zip(blocks[::2], blocks[1::2]):
            text = (ROOT / f).read_text()
            added = [l[1:] for l in hunks.splitlines() if l.startswith("+")]
            assert not any("DELIBERATE TEST BUG" in l for l in text.splitlines()), f
            assert any(a.strip() and a not in text for a in added), (patch.name, f)
