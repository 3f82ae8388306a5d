"""AND plane tiles abut: a 4-input x 6-term plane with 1, 0 and - mixed, mirrored columns and its
tap rows is DRC-clean and LVS-clean against a netlist generated from the personality."""
from pathlib import Path

import pytest

from zapla.cells.array import AND_W, ROW_H, and_plane, and_plane_cdl
from zapla.cells.draw import DesignError
from zapla.checks.drc import run_drc
from zapla.checks.lvs import run_lvs
from zapla.library import BUILD

ROWS = ["10-1", "0-10", "-1-0", "1100", "--01", "0-1-"]
WORK = BUILD / "and_plane"


def _write(rows, tag):
    gds, cdl = WORK / tag / "plane.gds", WORK / tag / "plane.cdl"
    gds.parent.mkdir(parents=True, exist_ok=True)
    and_plane(rows).write(str(gds))
    cdl.write_text(and_plane_cdl(rows))
    return gds, cdl


def test_and_plane_drc_and_lvs_clean():
    gds, cdl = _write(ROWS, "ok")
    d = run_drc(gds, "zapla_and_plane", WORK / "ok" / "drc")
    assert d.clean, d.summary()
    l = run_lvs(gds, cdl, "zapla_and_plane", WORK / "ok" / "lvs")
    assert l.clean, l.summary()


def test_lvs_catches_a_wrong_crosspoint():
    """Layout from the personality, schematic from a personality with one '1' made '-'."""
    gds, _ = _write(ROWS, "fault")
    wrong = [ROWS[0][:0] + "-" + ROWS[0][1:]] + ROWS[1:]
    cdl = WORK / "fault" / "wrong.cdl"
    cdl.write_text(and_plane_cdl(wrong))
    assert not run_lvs(gds, cdl, "zapla_and_plane", WORK / "fault" / "lvs").clean


def test_crosspoint_area_per_input_line():
    """Target: at most 1.0 um2 per input line per product term (two lines per tile)."""
    assert AND_W * ROW_H / 2 <= 1.0


@pytest.mark.parametrize("rows", [["10x1"], ["10", "101"], []])
def test_bad_personality_refused(rows):
    with pytest.raises(DesignError):
        and_plane(rows)


OR_COLS = ["101", "011", "110", "100", "001"]   # 5 products (odd: a lone mirrored-pair half) x 3 outputs


def test_or_plane_drc_and_lvs_clean():
    from zapla.cells.array import or_plane, or_plane_cdl
    gds, cdl = WORK / "or" / "plane.gds", WORK / "or" / "plane.cdl"
    gds.parent.mkdir(parents=True, exist_ok=True)
    or_plane(OR_COLS).write(str(gds))
    cdl.write_text(or_plane_cdl(OR_COLS))
    d = run_drc(gds, "zapla_or_plane", WORK / "or" / "drc")
    assert d.clean, d.summary()
    l = run_lvs(gds, cdl, "zapla_or_plane", WORK / "or" / "lvs")
    assert l.clean, l.summary()


def test_or_plane_bad_character_refused():
    from zapla.cells.array import or_plane
    with pytest.raises(DesignError, match="OR-plane"):
        or_plane(["1-1"])


def test_or_plane_with_gaps_level_with_and_tap_rows():
    """20 product rows with a gap after 16 (as the AND plane's tap row): b lines cross the gap."""
    from zapla.cells.array import or_plane, or_plane_cdl
    cols = [OR_COLS[k % len(OR_COLS)] for k in range(20)]
    gds, cdl = WORK / "or_gap" / "plane.gds", WORK / "or_gap" / "plane.cdl"
    gds.parent.mkdir(parents=True, exist_ok=True)
    or_plane(cols, gap_every=16).write(str(gds))
    cdl.write_text(or_plane_cdl(cols))
    assert run_drc(gds, "zapla_or_plane", WORK / "or_gap" / "drc").clean
    l = run_lvs(gds, cdl, "zapla_or_plane", WORK / "or_gap" / "lvs")
    assert l.clean, l.summary()


def test_or_plane_odd_gap_refused():
    from zapla.cells.array import or_plane
    with pytest.raises(DesignError, match="even"):
        or_plane(OR_COLS, gap_every=3)
