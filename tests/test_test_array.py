"""The test array of specification 4.1: tests/cases/test_array_4x6x3.pla tiled with its periphery is clean in
the kit's DRC and LVS for both drivers; a schematic with one wrong crosspoint fails LVS; bad
requests are refused with a clear error."""
import pytest

from zapla.cells.draw import DesignError
from zapla.pla.personality import read_pla
from zapla.pla.tiler import (BUILD, TEST_CASE, build_test_array, netlist, planes_of,
                             tile)


@pytest.mark.parametrize("variant", ["condeval", "blair"])
def test_test_array_drc_and_lvs_clean(variant):
    """`make testarray` (which make test runs first) tiles both and runs the kit's DRC and LVS;
    its verdicts are read back here rather than run twice."""
    import json
    from zapla.pla.tiler import ROOT
    res = ROOT / "build" / "results" / "test_array.json"
    if not res.exists():
        pytest.fail("no build/results/test_array.json: run `make testarray` first")
    r = json.loads(res.read_text())[variant]
    assert r["clean"] and r["drc"] == "0 items" and r["lvs"] == "match", r
    assert (r["n_in"], r["n_p"], r["n_out"]) == (4, 6, 3)


def test_lvs_catches_a_wrong_crosspoint():
    """The layout from the personality, the schematic from one where an AND '1' became '-'."""
    from zapla.checks.lvs import run_lvs
    arr, gds, _ = build_test_array("condeval", out=BUILD / "fault")
    and_rows, or_rows = planes_of(read_pla(TEST_CASE))
    assert and_rows[0][0] == "1"
    wrong = ["-" + and_rows[0][1:]] + and_rows[1:]
    cdl = BUILD / "fault" / "wrong.cdl"
    cdl.write_text(netlist(wrong, or_rows, "condeval", arr.name))
    assert not run_lvs(gds, cdl, arr.name, BUILD / "fault" / "lvs", deep=True).clean


def test_every_character_and_mirroring_is_exercised():
    and_rows, or_rows = planes_of(read_pla(TEST_CASE))
    assert {c for r in and_rows for c in r} == {"1", "0", "-"}
    assert all(sum(r[j] == "1" for r in or_rows) >= 2 for j in range(3))
    info = tile(and_rows, or_rows).info     # six lines: three driver tiles, mirrored OR rows
    assert info["n_p"] == 6 and info["driver_um2_per_line"] == round(info["column_width"] * 0.84, 3)


@pytest.mark.parametrize("and_rows,or_rows,msg", [
    (["10x1"], ["1"], "unknown AND-plane"),
    (["1001"], ["2"], "unknown OR-plane"),
    (["10", "101"], ["1", "1"], "same width"),
    (["10"], ["1", "0"], "one AND row and one OR row"),
    (["1" * 17], ["1"], "at most 16"),
    (["1"] * 257, ["1"] * 257, "at most 256"),     # more rows than the driver column is built for
])
def test_bad_personality_refused(and_rows, or_rows, msg):
    with pytest.raises(DesignError, match=msg):
        tile(and_rows, or_rows)


def test_bad_variant_refused():
    with pytest.raises(DesignError, match="unknown driver variant"):
        tile(["10"], ["1"], variant="wang")
